`timescale 1ns / 1ps

// Icarus 13 does not elaborate a string parameter passed on from another
// parameter, so the model's corner comes as a macro (-DCULVET_CORNER=\"tt\").
`ifndef CULVET_CORNER
`define CULVET_CORNER "tt"
`endif

// Self-checking testbench of the wake-up sequencer inside the real-number model.
module culvet_seq_tb;

    // Sequence of the design, in CLK periods
    localparam int SYNC_PERIODS  = 2;
    localparam int KICK_PERIODS  = 3;
    localparam int BOOST_PERIODS = 8;
    localparam int TAIL_PERIODS  = 1;
    localparam int RERUN_EDGES   = KICK_PERIODS + BOOST_PERIODS + TAIL_PERIODS;
    localparam int READY_EDGE    = SYNC_PERIODS + RERUN_EDGES + 1;

    // The lowest TRIM1 codes get a longer boost
    localparam int SLOW_BOOST_PERIODS = 10;
    localparam int SLOW_TRIM1_CODES   = 3;
    localparam int SLOW_EXTRA         = SLOW_BOOST_PERIODS - BOOST_PERIODS;

    localparam realtime PERIOD = 30517.578;
    localparam realtime HALF   = PERIOD / 2;
    localparam realtime STOP   = 1ms;
    localparam realtime LIMIT  = 500ms;

    localparam real SETTLED   = 0.01;
    localparam real DIP_VDD   = 0.9;
    localparam real PD_LEVEL  = 1e-3;
    localparam logic [3:0] TRIM_RESET = 4'b1000;

    typedef enum int {SYNC, KICK, BOOST, TAIL, READY} phase_t;

    real        vdd, temp, vdd_nominal;
    logic       pd, clk, clock_on;
    logic [3:0] trim1, trim2;
    real        vref1, vref2;
    logic       vref_rdy;

    culvet_model #(.CORNER(`CULVET_CORNER)) dut (
        .vdd      (vdd),
        .temp     (temp),
        .pd       (pd),
        .clk      (clk),
        .trim1    (trim1),
        .trim2    (trim2),
        .vref1    (vref1),
        .vref2    (vref2),
        .vref_rdy (vref_rdy)
    );

    function automatic int boost_periods(input logic [3:0] code);
        return (int'(code) < SLOW_TRIM1_CODES) ? SLOW_BOOST_PERIODS : BOOST_PERIODS;
    endfunction

    function automatic int rerun_edges(input logic [3:0] code);
        return RERUN_EDGES + boost_periods(code) - BOOST_PERIODS;
    endfunction

    function automatic int ready_edge(input logic [3:0] code);
        return READY_EDGE + boost_periods(code) - BOOST_PERIODS;
    endfunction

    // Case bookkeeping
    // Each case prints PASS or FAIL with its first failed check, so a case
    // that fails once stays listed however many checks follow.
    string case_name = "power_on";
    string first_failure;
    int    case_checks_failed;
    int    cases_run;
    int    cases_failed;

    task automatic fail(input string message);
        if (case_checks_failed == 0)
            first_failure = $sformatf("%s, at %0.3f us", message, $realtime / 1.0e3);
        case_checks_failed++;
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition)
            fail(message);
    endtask

    // Clock
    // Rising edges sit on a fixed grid, one period apart. With clock_on low an
    // edge is skipped, so a stopped clock rests low and resumes on the grid.
    initial begin
        clk = 1'b0;
        forever begin
            #(HALF);
            if (clock_on)
                clk = 1'b1;
            #(HALF);
            clk = 1'b0;
        end
    end

    // Monitors
    int      clk_edges;
    int      pd_fall_edge, loop_back_edge, load_edge, rise_edge;
    int      rdy_edges, loop_falls, code_loads;
    realtime last_clk_rise = -1.0;
    realtime last_rise = -1.0;
    realtime fall_time = -1.0;
    realtime load_time = -1.0;
    logic    rdy_before = 1'bx;
    logic [7:0] loaded_codes[$];

    int kick_run, boost_run, tail_run;
    int last_kick, last_boost;

    always @(posedge clk) begin
        clk_edges++;
        last_clk_rise = $realtime;
    end

    always @(negedge dut.loop_ok)
        loop_falls++;

    always @(posedge dut.loop_ok)
        loop_back_edge = clk_edges;

    // Changes of both codes at one instant count as one load
    always @(dut.sequencer.trim1_q, dut.sequencer.trim2_q) begin
        if ((^{dut.sequencer.trim1_q, dut.sequencer.trim2_q}) !== 1'bx && pd === 1'b0) begin
            if (load_time == $realtime && loaded_codes.size() > 0) begin
                void'(loaded_codes.pop_back());
            end else begin
                code_loads++;
                load_edge = clk_edges;
                load_time = $realtime;
            end
            loaded_codes.push_back({dut.sequencer.trim1_q, dut.sequencer.trim2_q});
        end
    end

    function automatic bit is_settled(input real value, input real final_value);
        return final_value > 0.0 && value == value
               && (value - final_value <= SETTLED * final_value)
               && (final_value - value <= SETTLED * final_value);
    endfunction

    function automatic string outputs_text();
        return $sformatf("VREF1 %0.2f mV against %0.2f mV, VREF2 %0.2f mV against %0.2f mV",
                         vref1 * 1e3, dut.vref1_final * 1e3, vref2 * 1e3, dut.vref2_final * 1e3);
    endfunction

    // Every VREF_RDY edge
    always @(vref_rdy) begin
        if (vref_rdy !== 1'b0 && vref_rdy !== 1'b1) begin
            if (rdy_before !== 1'bx)
                fail("VREF_RDY became unknown");
        end else if (rdy_before !== 1'bx) begin
            rdy_edges++;
            if (vref_rdy) begin
                last_rise = $realtime;
                rise_edge = clk_edges;
                check(last_clk_rise == $realtime, "VREF_RDY rose without a CLK edge");
                check(dut.loop_ok === 1'b1, "VREF_RDY rose with loop_ok low");
                check(is_settled(vref1, dut.vref1_final) && is_settled(vref2, dut.vref2_final),
                      {"VREF_RDY rose before both outputs were within 1 %: ", outputs_text()});
                check(last_kick >= KICK_PERIODS && last_boost == boost_periods(dut.sequencer.trim1_q)
                      && tail_run == TAIL_PERIODS,
                      $sformatf("VREF_RDY rose after %0d kick, %0d boost and %0d tail periods",
                                last_kick, last_boost, tail_run));
            end else begin
                fall_time = $realtime;
                if (last_rise >= 0.0 && $realtime - last_rise < PERIOD)
                    fail($sformatf("VREF_RDY pulse of %0.3f us", ($realtime - last_rise) / 1.0e3));
                check(pd === 1'b1 || dut.loop_ok === 1'b0 || last_clk_rise == $realtime,
                      "VREF_RDY fell with PD low, loop_ok high and no CLK edge");
            end
        end
        rdy_before = vref_rdy;
    end

    // Phase lengths, seen at the falling edge of CLK
    always @(negedge clk) begin
        if (pd !== 1'b0) begin
            kick_run = 0;
            boost_run = 0;
            tail_run = 0;
            last_kick = 0;
            last_boost = 0;
        end else if (dut.sequencer.replica_en && !dut.sequencer.boost_en) begin
            if (boost_run > 0 || tail_run > 0)
                kick_run = 0;
            kick_run++;
            boost_run = 0;
            tail_run = 0;
            last_boost = 0;
        end else if (dut.sequencer.boost_en) begin
            if (boost_run == 0)
                last_kick = kick_run;
            boost_run++;
            kick_run = 0;
        end else if (boost_run > 0) begin
            last_boost = boost_run;
            boost_run = 0;
            tail_run = 1;
        end else if (tail_run > 0 && !vref_rdy) begin
            tail_run++;
        end

        // Icarus 13 reports no unknown bit in a concatenation with $isunknown
        if ((^{vref_rdy, dut.sequencer.replica_en, dut.sequencer.boost_en,
               dut.sequencer.trim1_q, dut.sequencer.trim2_q}) === 1'bx)
            fail("a sequencer output is unknown");
        if (vref1 != vref1 || vref2 != vref2)
            fail("an output is not a number");
        if (vref_rdy === 1'b1)
            check(is_settled(vref1, dut.vref1_final) && is_settled(vref2, dut.vref2_final),
                  {"VREF_RDY high with an output outside 1 %: ", outputs_text()});
    end

    initial begin
        #(LIMIT);
        $fatal(1, "culvet_seq_tb: case %s still running at %0.1f ms", case_name, $realtime / 1.0e6);
    end

    // Case steps

    task automatic end_case(input int expected_edges);
        check(rdy_edges == expected_edges,
              $sformatf("%0d VREF_RDY edges, %0d expected", rdy_edges, expected_edges));
        cases_run++;
        if (case_checks_failed > 0) begin
            cases_failed++;
            $display("FAIL %s: %s (%0d failed checks)", case_name, first_failure, case_checks_failed);
        end else begin
            $display("PASS %s", case_name);
        end
    endtask

    task automatic expect_reset(input string where);
        check(vref_rdy === 1'b0 && dut.sequencer.replica_en === 1'b0 && dut.sequencer.boost_en === 1'b0,
              $sformatf("%s: VREF_RDY %b, replica_en %b, boost_en %b", where,
                        vref_rdy, dut.sequencer.replica_en, dut.sequencer.boost_en));
        check({dut.sequencer.trim1_q, dut.sequencer.trim2_q} === {TRIM_RESET, TRIM_RESET},
              $sformatf("%s: codes %b/%b", where, dut.sequencer.trim1_q, dut.sequencer.trim2_q));
        check(dut.loop_ok === 1'b0, {where, ": loop_ok high"});
    endtask

    // PD high for two periods, raised 2 us after a falling edge of CLK
    task automatic power_down(input string where);
        #(2us) pd = 1'b1;
        #1;
        expect_reset({where, ", just after PD"});
        repeat (2) @(negedge clk);
        #(2us);
        expect_reset({where, ", PD held"});
        check(vref1 < PD_LEVEL && vref1 > -PD_LEVEL && vref2 < PD_LEVEL && vref2 > -PD_LEVEL,
              $sformatf("%s: outputs at %0.3f and %0.3f mV with PD high", where, vref1 * 1e3, vref2 * 1e3));
    endtask

    task automatic clear_counts;
        rdy_edges = 0;
        loop_falls = 0;
        code_loads = 0;
        loaded_codes.delete();
        last_rise = -1.0;
    endtask

    // Every case starts from PD high with the host codes 5/9
    task automatic begin_case(input string name);
        case_name = name;
        case_checks_failed = 0;
        vdd = vdd_nominal;
        clock_on = 1'b1;
        trim1 = 4'd5;
        trim2 = 4'd9;
        @(negedge clk);
        power_down("case start");
        clear_counts();
    endtask

    task automatic power_up;
        @(negedge clk);
        #(2us) pd = 1'b0;
        pd_fall_edge = clk_edges;
    endtask

    // Runs until VREF_RDY is high and returns the edge count since `since`
    task automatic await_ready(input int since, input int most, input string where, output int rise_at);
        rise_at = -1;
        for (int i = 0; i < most && vref_rdy !== 1'b1; i++)
            @(posedge clk);
        #1;
        if (vref_rdy === 1'b1)
            rise_at = rise_edge - since;
        else
            fail($sformatf("%s: no VREF_RDY within %0d edges", where, most));
    endtask

    task automatic wake_up(input string where);
        int rise_at;
        power_down(where);
        power_up();
        await_ready(pd_fall_edge, READY_EDGE + SLOW_EXTRA + 5, where, rise_at);
        check(rise_at == ready_edge(trim1) || rise_at < 0,
              $sformatf("%s: VREF_RDY rose on edge %0d after PD fell, not %0d", where, rise_at, ready_edge(trim1)));
    endtask

    // Brings a fresh wake-up into a phase and stops after a falling edge of CLK
    task automatic reach_phase(input phase_t phase);
        power_up();
        case (phase)
            SYNC: begin
                @(negedge clk);
                check(!dut.sequencer.replica_en, "the kick started on the first edge");
            end
            KICK: begin
                for (int i = 0; i < READY_EDGE && !dut.sequencer.replica_en; i++)
                    @(negedge clk);
                @(negedge clk);
                check(dut.sequencer.replica_en && !dut.sequencer.boost_en, "KICK not reached");
            end
            BOOST: begin
                for (int i = 0; i < READY_EDGE && !dut.sequencer.boost_en; i++)
                    @(negedge clk);
                repeat (3) @(negedge clk);
                check(dut.sequencer.boost_en, "BOOST not reached");
            end
            TAIL: begin
                for (int i = 0; i < READY_EDGE && !dut.sequencer.boost_en; i++)
                    @(negedge clk);
                for (int i = 0; i < READY_EDGE && dut.sequencer.boost_en; i++)
                    @(negedge clk);
                check(!dut.sequencer.replica_en && !vref_rdy, "TAIL not reached");
            end
            READY: begin
                for (int i = 0; i < READY_EDGE + 5 && !vref_rdy; i++)
                    @(negedge clk);
                @(negedge clk);
                check(vref_rdy === 1'b1, "READY not reached");
            end
        endcase
    endtask

    function automatic string phase_name(input phase_t phase);
        case (phase)
            SYNC:    return "sync";
            KICK:    return "kick";
            BOOST:   return "boost";
            TAIL:    return "tail";
            default: return "ready";
        endcase
    endfunction

    // Cases
    // PD raised between edges in each phase, then a whole wake-up
    task automatic pd_in_phase(input phase_t phase);
        begin_case({"pd_in_", phase_name(phase)});
        reach_phase(phase);
        power_down("PD in the phase");
        wake_up("wake-up after PD");
        end_case(phase == READY ? 3 : 1);
    endtask

    // State after the first edge that follows a dropout
    task automatic expect_restart(input phase_t phase);
        @(negedge clk);
        if (phase == SYNC)
            check(!dut.sequencer.replica_en, "the kick started during the synchroniser");
        else
            check(dut.sequencer.replica_en && !dut.sequencer.boost_en,
                  "no kick on the first edge after the dropout");
    endtask

    // A VDD dip over three edges clears loop_ok
    task automatic loop_lost(input phase_t phase);
        int rise_at;
        begin_case({"loop_lost_in_", phase_name(phase)});
        reach_phase(phase);
        #(2us) vdd = DIP_VDD;
        #(2us);
        check(loop_falls > 0, $sformatf("loop_ok stayed high 2 us into a dip to %0.2f V", DIP_VDD));
        expect_restart(phase);
        repeat (2) @(negedge clk);
        check(vref_rdy === 1'b0, "VREF_RDY high during the dip");
        #(2us) vdd = vdd_nominal;
        await_ready(clk_edges, 3 * READY_EDGE, "rerun", rise_at);
        rise_at = rise_edge - loop_back_edge;
        check(rise_at <= READY_EDGE,
              $sformatf("VREF_RDY rose on edge %0d after loop_ok returned, later than %0d", rise_at, READY_EDGE));
        end_case(phase == READY ? 3 : 1);
    endtask

    // A 6 us dip between two edges. The restart must take the first edge,
    // also where loop_ok is back before it and the synchroniser never sees
    // the dropout.
    task automatic loop_lost_between_edges(input phase_t phase);
        int rise_at, edges_before;
        begin_case({"loop_lost_between_edges_in_", phase_name(phase)});
        reach_phase(phase);
        edges_before = clk_edges;
        #(2us) vdd = DIP_VDD;
        #(6us) vdd = vdd_nominal;
        #(5us);
        check(loop_falls > 0 && clk_edges == edges_before,
              $sformatf("loop_ok stayed high in a dip to %0.2f V", DIP_VDD));
        check(vref_rdy === 1'b0, "VREF_RDY high after the dropout");
        expect_restart(phase);
        await_ready(clk_edges, 3 * READY_EDGE, "rerun", rise_at);
        rise_at = rise_edge - loop_back_edge;
        check(rise_at <= READY_EDGE,
              $sformatf("VREF_RDY rose on edge %0d after loop_ok returned, later than %0d", rise_at, READY_EDGE));
        end_case(phase == READY ? 3 : 1);
    endtask

    // CLK held low for 1 ms. Before READY the sequence holds and VREF_RDY
    // stays low; once CLK runs again the sequence carries on where it stopped,
    // so VREF_RDY rises on the 15th edge counted from PD falling.
    task automatic clock_stopped(input phase_t phase);
        int rise_at, edges_before;
        begin_case({"clock_stopped_in_", phase_name(phase)});
        reach_phase(phase);
        #(2us) clock_on = 1'b0;
        edges_before = clk_edges;
        #(STOP);
        check(clk_edges == edges_before, "CLK ran while stopped");
        if (phase == READY) begin
            check(vref_rdy === 1'b1, "VREF_RDY fell with the clock stopped");
            check(is_settled(vref1, dut.vref1_final) && is_settled(vref2, dut.vref2_final),
                  {"outputs moved with the clock stopped: ", outputs_text()});
        end else begin
            check(vref_rdy === 1'b0, "VREF_RDY high with the clock stopped");
        end
        clock_on = 1'b1;
        if (phase == READY) begin
            repeat (3) @(negedge clk);
            check(vref_rdy === 1'b1, "VREF_RDY fell after the clock resumed");
        end else begin
            await_ready(clk_edges, READY_EDGE + 5, "after the clock resumed", rise_at);
            rise_at = rise_edge - pd_fall_edge;
            check(rise_at == READY_EDGE,
                  $sformatf("VREF_RDY rose on edge %0d after PD fell, not %0d", rise_at, READY_EDGE));
        end
        end_case(1);
    endtask

    // Code load after READY
    // The new pair is steady on the second edge after the last pin change and
    // is loaded on the third, which clears VREF_RDY and starts a kick.
    task automatic expect_rerun(input logic [3:0] code1, input logic [3:0] code2,
                                input real old1, input real old2, input int change_edge);
        int rise_at;
        for (int i = 0; i < 5 && code_loads == 0; i++)
            @(posedge clk);
        #1;
        if (code_loads == 0)
            fail("no code load within 5 edges of the last change");
        else
            check(load_edge - change_edge == 3,
                  $sformatf("codes loaded on edge %0d after the last change, not 3", load_edge - change_edge));
        check(vref_rdy === 1'b0, "VREF_RDY high after the loading edge");
        await_ready(clk_edges, 3 * READY_EDGE, "rerun", rise_at);
        check(code_loads == 1 && loaded_codes.size() == 1 && loaded_codes[0] == {code1, code2},
              $sformatf("%0d code loads, first %h, expected one load of %h", code_loads,
                        loaded_codes.size() > 0 ? loaded_codes[0] : 8'hxx, {code1, code2}));
        check(fall_time == load_time, "VREF_RDY did not fall on the loading edge");
        rise_at = rise_edge - load_edge;
        check(rise_at == rerun_edges(code1),
              $sformatf("VREF_RDY rose on edge %0d after the code load, not %0d", rise_at, rerun_edges(code1)));
        check(dut.vref1_final != old1 || dut.vref2_final != old2, "the new codes left both final values unchanged");
    endtask

    task automatic trim_after_ready;
        real old1, old2;
        begin_case("trim_after_ready");
        reach_phase(READY);
        old1 = dut.vref1_final;
        old2 = dut.vref2_final;
        code_loads = 0;
        loaded_codes.delete();
        #(2us) {trim1, trim2} = {4'd12, 4'd3};
        expect_rerun(4'd12, 4'd3, old1, old2, clk_edges);
        end_case(3);
    endtask

    task automatic trim_twice_between_edges;
        real old1, old2;
        begin_case("trim_twice_between_edges");
        reach_phase(READY);
        old1 = dut.vref1_final;
        old2 = dut.vref2_final;
        code_loads = 0;
        loaded_codes.delete();
        #(2us) trim1 = 4'd12;
        #(8us) trim1 = 4'd2;
        expect_rerun(4'd2, 4'd9, old1, old2, clk_edges);
        end_case(3);
    endtask

    task automatic trim_twice_across_edge;
        real old1, old2;
        begin_case("trim_twice_across_edge");
        reach_phase(READY);
        old1 = dut.vref1_final;
        old2 = dut.vref2_final;
        code_loads = 0;
        loaded_codes.delete();
        #(2us) trim2 = 4'd14;
        @(posedge clk);
        #(5us) trim2 = 4'd4;
        expect_rerun(4'd5, 4'd4, old1, old2, clk_edges);
        end_case(3);
    endtask

    task automatic wake_at_codes(input logic [3:0] code1, input logic [3:0] code2);
        begin_case($sformatf("wake_up_at_%0d_%0d", code1, code2));
        {trim1, trim2} = {code1, code2};
        wake_up("wake-up");
        check({dut.sequencer.trim1_q, dut.sequencer.trim2_q} === {code1, code2}, "host codes not loaded");
        end_case(1);
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd_nominal) || !$value$plusargs("temp=%f", temp))
            $fatal(1, "culvet_seq_tb: +vdd=VOLTS and +temp=CELSIUS are required");

        // Power-on with PD high and the clock running
        vdd = vdd_nominal;
        pd = 1'b1;
        clock_on = 1'b1;
        trim1 = 4'd5;
        trim2 = 4'd9;
        #(2us);
        rdy_before = vref_rdy;
        expect_reset("power-on");
        repeat (3) @(negedge clk);
        #(2us);
        expect_reset("power-on, three edges");
        check(vref1 == 0.0 && vref2 == 0.0, "outputs not at 0 V with PD high");
        end_case(0);

        begin_case("wake_up");
        wake_up("wake-up");
        check({dut.sequencer.trim1_q, dut.sequencer.trim2_q} === {trim1, trim2}, "host codes not loaded");
        repeat (4) @(negedge clk);
        check(vref_rdy === 1'b1, "VREF_RDY fell while ready");
        end_case(1);

        for (int phase = SYNC; phase <= READY; phase++)
            pd_in_phase(phase_t'(phase));
        for (int phase = SYNC; phase <= READY; phase++)
            loop_lost(phase_t'(phase));
        for (int phase = SYNC; phase <= READY; phase++)
            loop_lost_between_edges(phase_t'(phase));
        for (int phase = SYNC; phase <= READY; phase++)
            clock_stopped(phase_t'(phase));

        trim_after_ready();
        trim_twice_between_edges();
        trim_twice_across_edge();

        // Both ends of the trim range, the first with the longer boost
        wake_at_codes(4'd0, 4'd0);
        wake_at_codes(4'd15, 4'd15);

        $display("logic_cases = %0d", cases_run);
        $display("logic_failures = %0d", cases_failed);
        $finish(0);
    end

endmodule
