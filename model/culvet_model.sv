`timescale 1ns / 1ps

// Real-number model of the Culvet reference for chip simulations.
// VREF1 and VREF2 follow the loop equations of the core, with coefficients
// fitted to transistor sweeps at each corner. The real sequencer runs the
// wake-up, and each output moves toward its DC value with the time constant of
// the phase it is in: the kick, the boost with the replica joined, and the
// core alone after the boost.
module culvet_model #(parameter string CORNER = "tt") (
    input  real        vdd,
    input  real        temp,
    input  logic       pd,
    input  logic       clk,
    input  logic [3:0] trim1,
    input  logic [3:0] trim2,
    output real        vref1,
    output real        vref2,
    output logic       vref_rdy
);

    `include "culvet_model_params.svh"

    // corner selection
    function automatic int corner_index();
        case (CORNER)
            "tt":      return 0;
            "ss_cold": return 1;
            "ff_hot":  return 2;
            default:   return -1;
        endcase
    endfunction

    if (corner_index() < 0) begin : unknown_corner
        $error("culvet_model: CORNER must be tt, ss_cold or ff_hot");
    end

    function automatic real pick(input real tt, input real ss_cold, input real ff_hot);
        case (corner_index())
            1:       return ss_cold;
            2:       return ff_hot;
            default: return tt;
        endcase
    endfunction

    // VREF1: threshold gap, PTAT slope in ln K4 and its curvature
    localparam real V1_GAP0 = pick(TT_V1_GAP0, SS_COLD_V1_GAP0, FF_HOT_V1_GAP0);
    localparam real V1_GAP1 = pick(TT_V1_GAP1, SS_COLD_V1_GAP1, FF_HOT_V1_GAP1);
    localparam real V1_GAP2 = pick(TT_V1_GAP2, SS_COLD_V1_GAP2, FF_HOT_V1_GAP2);
    localparam real V1_GAP3 = pick(TT_V1_GAP3, SS_COLD_V1_GAP3, FF_HOT_V1_GAP3);
    localparam real V1_M0   = pick(TT_V1_M0, SS_COLD_V1_M0, FF_HOT_V1_M0);
    localparam real V1_M1   = pick(TT_V1_M1, SS_COLD_V1_M1, FF_HOT_V1_M1);
    localparam real V1_M2   = pick(TT_V1_M2, SS_COLD_V1_M2, FF_HOT_V1_M2);
    localparam real V1_Q0   = pick(TT_V1_Q0, SS_COLD_V1_Q0, FF_HOT_V1_Q0);
    localparam real V1_Q1   = pick(TT_V1_Q1, SS_COLD_V1_Q1, FF_HOT_V1_Q1);
    localparam real V1_N    = pick(TT_V1_N, SS_COLD_V1_N, FF_HOT_V1_N);
    localparam real V1_LINE = pick(TT_V1_LINE, SS_COLD_V1_LINE, FF_HOT_V1_LINE);

    // VREF2: VGS7 at N times IA, with IA set by VREF1 across M5
    localparam real V2_0    = pick(TT_V2_0, SS_COLD_V2_0, FF_HOT_V2_0);
    localparam real V2_1    = pick(TT_V2_1, SS_COLD_V2_1, FF_HOT_V2_1);
    localparam real V2_2    = pick(TT_V2_2, SS_COLD_V2_2, FF_HOT_V2_2);
    localparam real V2_IA   = pick(TT_V2_IA, SS_COLD_V2_IA, FF_HOT_V2_IA);
    localparam real V2_N0   = pick(TT_V2_N0, SS_COLD_V2_N0, FF_HOT_V2_N0);
    localparam real V2_N1   = pick(TT_V2_N1, SS_COLD_V2_N1, FF_HOT_V2_N1);
    localparam real V2_LINE = pick(TT_V2_LINE, SS_COLD_V2_LINE, FF_HOT_V2_LINE);

    // wake-up, seconds
    localparam real KICK_TIME  = pick(TT_KICK_TIME, SS_COLD_KICK_TIME, FF_HOT_KICK_TIME);
    localparam real TAU_KICK1  = pick(TT_TAU_KICK1, SS_COLD_TAU_KICK1, FF_HOT_TAU_KICK1);
    localparam real TAU_KICK2  = pick(TT_TAU_KICK2, SS_COLD_TAU_KICK2, FF_HOT_TAU_KICK2);
    localparam real TAU_BOOST1 = pick(TT_TAU_BOOST1, SS_COLD_TAU_BOOST1, FF_HOT_TAU_BOOST1);
    localparam real TAU_BOOST2 = pick(TT_TAU_BOOST2, SS_COLD_TAU_BOOST2, FF_HOT_TAU_BOOST2);
    localparam real TAU_CORE1  = pick(TT_TAU_CORE1, SS_COLD_TAU_CORE1, FF_HOT_TAU_CORE1);
    localparam real TAU_CORE2  = pick(TT_TAU_CORE2, SS_COLD_TAU_CORE2, FF_HOT_TAU_CORE2);

    // levels at the end of the kick and of the boost, over the final value
    localparam real KICK_LEVEL1  = pick(TT_KICK_LEVEL1, SS_COLD_KICK_LEVEL1, FF_HOT_KICK_LEVEL1);
    localparam real KICK_LEVEL2  = pick(TT_KICK_LEVEL2, SS_COLD_KICK_LEVEL2, FF_HOT_KICK_LEVEL2);
    localparam real BOOST_LEVEL1 = pick(TT_BOOST_LEVEL1, SS_COLD_BOOST_LEVEL1, FF_HOT_BOOST_LEVEL1);
    localparam real BOOST_LEVEL2 = pick(TT_BOOST_LEVEL2, SS_COLD_BOOST_LEVEL2, FF_HOT_BOOST_LEVEL2);

    // headroom canary
    localparam real TRIP_VDD   = pick(TT_TRIP_VDD, SS_COLD_TRIP_VDD, FF_HOT_TRIP_VDD);

    localparam real BOLTZMANN_PER_CHARGE = 8.617333262e-5;
    localparam real ROOM = 27.0;
    localparam real VDD_REFERENCE = 1.8;
    localparam real STEP = 500.0;

    logic       loop_ok, replica_en, boost_en;
    logic [3:0] trim1_q, trim2_q;

    culvet_seq sequencer (
        .pd         (pd),
        .clk        (clk),
        .loop_ok    (loop_ok),
        .trim1      (trim1),
        .trim2      (trim2),
        .vref_rdy   (vref_rdy),
        .replica_en (replica_en),
        .boost_en   (boost_en),
        .trim1_q    (trim1_q),
        .trim2_q    (trim2_q)
    );

    // Segment weights as drawn: M4 of 24 units with TRIM1 segments of 1, 2, 4
    // and 8, and M3 of 8 units with TRIM2 segments of 1, 2, 4 and 8, against
    // the 32 units of M1.
    function automatic real k4(input logic [3:0] code);
        return (24.0 + 1.0 * code[0] + 2.0 * code[1] + 4.0 * code[2] + 8.0 * code[3]) / 24.0;
    endfunction

    function automatic real mirror_ratio(input logic [3:0] code);
        return (8.0 + 1.0 * code[0] + 2.0 * code[1] + 4.0 * code[2] + 8.0 * code[3]) / 32.0;
    endfunction

    // DC values for the registered codes
    real t, vt, ln_k4, ln_n;
    real vref1_final, vref2_final;

    always @* begin
        t = temp - ROOM;
        vt = BOLTZMANN_PER_CHARGE * (temp + 273.15);
        ln_k4 = $ln(k4(trim1_q));
        ln_n = $ln(mirror_ratio(trim2_q));

        vref1_final = V1_GAP0 + V1_GAP1 * t + V1_GAP2 * t * t + V1_GAP3 * t * t * t
                    + vt * ln_k4 * (V1_M0 + V1_M1 * t + V1_M2 * t * t)
                    + vt * ln_k4 * ln_k4 * (V1_Q0 + V1_Q1 * t)
                    + V1_N * (ln_n - $ln(0.5))
                    + V1_LINE * (vdd - VDD_REFERENCE);

        vref2_final = V2_0 + V2_1 * t + V2_2 * t * t + V2_IA * vref1_final
                    + vt * ln_n * (V2_N0 + V2_N1 * t)
                    + V2_LINE * (vdd - VDD_REFERENCE);
    end

    // loop_ok
    // The kick releases loop_ok KICK_TIME after PD falls or the supply comes
    // back above the canary's trip. The trip is the one at codes 8/8, so the
    // model misses the higher trip of the codes that draw most.
    logic supply_ok, kick_done;
    real  kick_elapsed;

    assign supply_ok = (vdd >= TRIP_VDD);
    assign loop_ok = !pd && supply_ok && kick_done;

    // output settling
    logic boosted;

    initial begin
        vref1 = 0.0;
        vref2 = 0.0;
        kick_elapsed = 0.0;
        kick_done = 1'b0;
        boosted = 1'b0;
    end

    always @(posedge pd) begin
        vref1 = 0.0;
        vref2 = 0.0;
        kick_elapsed = 0.0;
        kick_done = 1'b0;
        boosted = 1'b0;
    end

    always #(STEP) begin
        if (pd) begin
            vref1 = 0.0;
            vref2 = 0.0;
            kick_elapsed = 0.0;
            kick_done = 1'b0;
            boosted = 1'b0;
        end else begin
            if (!supply_ok) begin
                kick_elapsed = 0.0;
                kick_done = 1'b0;
            end else begin
                kick_elapsed = kick_elapsed + STEP * 1e-9;
                kick_done = (kick_elapsed >= KICK_TIME);
            end

            // The kick overshoots and the boost ends short of final at the
            // slow corner, so each phase heads for its own level.
            if (boost_en) begin
                boosted = 1'b1;
                vref1 = vref1 + (BOOST_LEVEL1 * vref1_final - vref1) * settle(TAU_BOOST1);
                vref2 = vref2 + (BOOST_LEVEL2 * vref2_final - vref2) * settle(TAU_BOOST2);
            end else if (boosted) begin
                vref1 = vref1 + (vref1_final - vref1) * settle(TAU_CORE1);
                vref2 = vref2 + (vref2_final - vref2) * settle(TAU_CORE2);
            end else begin
                vref1 = vref1 + (KICK_LEVEL1 * vref1_final - vref1) * settle(TAU_KICK1);
                vref2 = vref2 + (KICK_LEVEL2 * vref2_final - vref2) * settle(TAU_KICK2);
            end
        end
    end

    function automatic real settle(input real tau);
        return 1.0 - $exp(-STEP * 1e-9 / tau);
    endfunction

endmodule
