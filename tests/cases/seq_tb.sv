`timescale 1ns / 1ps

// Directed self-checking testbench for culvet_seq.
module seq_tb #(
    parameter int KICK_CYCLES  = 3,
    parameter int BOOST_CYCLES = 8,
    parameter int TAIL_CYCLES  = 1,
    parameter int SLOW_BOOST_CYCLES = 10,
    parameter int SLOW_TRIM1_CODES  = 3
);

    localparam realtime HALF = 15258.789;
    localparam logic [3:0] TRIM_DEFAULT = 4'b1000;
    localparam int SYNC_EDGES = 2;

    typedef enum int {IDLE, KICK, BOOST, TAIL, READY} phase_t;

    logic       pd, clk, loop_ok;
    logic [3:0] trim1, trim2;
    logic       vref_rdy, replica_en, boost_en;
    logic [3:0] trim1_q, trim2_q;
    logic [10:0] cosim_out;

    int checks = 0;
    int failures = 0;
    int edges = 0;
    string test_name = "reset";
    phase_t phases[4] = '{KICK, BOOST, TAIL, READY};

    culvet_seq #(
        .KICK_CYCLES  (KICK_CYCLES),
        .BOOST_CYCLES (BOOST_CYCLES),
        .TAIL_CYCLES  (TAIL_CYCLES),
        .SLOW_BOOST_CYCLES (SLOW_BOOST_CYCLES),
        .SLOW_TRIM1_CODES  (SLOW_TRIM1_CODES)
    ) dut (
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

    // d_cosim wrapper, compared with the direct instance at default parameters
    culvet_seq_cosim cosim (
        .inputs  ({pd, clk, loop_ok, trim1, trim2}),
        .outputs (cosim_out)
    );

    // Checking helpers
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0.3f us, edge %0d: %s", test_name, $realtime / 1.0e3, edges, message);
    endtask

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition)
            fail(message);
    endtask

    function automatic string phase_name(input phase_t phase);
        case (phase)
            IDLE:    return "IDLE";
            KICK:    return "KICK";
            BOOST:   return "BOOST";
            TAIL:    return "TAIL";
            default: return "READY";
        endcase
    endfunction

    task automatic expect_phase(input phase_t phase, input string where = "");
        logic [2:0] wanted;
        case (phase)
            KICK:    wanted = 3'b010;
            BOOST:   wanted = 3'b011;
            READY:   wanted = 3'b100;
            default: wanted = 3'b000;
        endcase
        check({vref_rdy, replica_en, boost_en} === wanted,
              $sformatf("%s expected %s, got vref_rdy=%b replica_en=%b boost_en=%b",
                        where, phase_name(phase), vref_rdy, replica_en, boost_en));
    endtask

    task automatic expect_codes(input logic [3:0] code1, input logic [3:0] code2,
                                input string where = "");
        check({trim1_q, trim2_q} === {code1, code2},
              $sformatf("%s expected codes %h/%h, got %h/%h",
                        where, code1, code2, trim1_q, trim2_q));
    endtask

    task automatic expect_reset(input string where);
        expect_phase(IDLE, where);
        expect_codes(TRIM_DEFAULT, TRIM_DEFAULT, where);
    endtask

    // No unknown output once reset was applied
    always @(vref_rdy, replica_en, boost_en, trim1_q, trim2_q, negedge clk) begin
        if (edges > 0 || $time > 0) begin
            checks++;
            if ((^{vref_rdy, replica_en, boost_en, trim1_q, trim2_q}) === 1'bx)
                fail($sformatf("unknown output: vref_rdy=%b replica_en=%b boost_en=%b codes=%b/%b",
                               vref_rdy, replica_en, boost_en, trim1_q, trim2_q));
        end
    end

    // Wrapper against the direct instance
    generate
        if (KICK_CYCLES == 3 && BOOST_CYCLES == 8 && TAIL_CYCLES == 1
            && SLOW_BOOST_CYCLES == 10 && SLOW_TRIM1_CODES == 3) begin : wrapper_check
            always @(negedge clk) begin
                checks++;
                if (cosim_out !== {vref_rdy, replica_en, boost_en, trim1_q, trim2_q})
                    fail($sformatf("wrapper output %b differs", cosim_out));
            end
        end
    endgenerate

    // Clock
    // One call makes one full period: half low, rising edge, half high,
    // falling edge. Stimulus and checks happen right after the falling edge.
    // The clock only runs inside tick, so a plain delay is a stopped clock.
    task automatic tick(input int count = 1);
        repeat (count) begin
            #(HALF) clk = 1'b1;
            edges++;
            #(HALF) clk = 1'b0;
        end
    endtask

    task automatic mid_period;
        #(HALF / 2);
    endtask

    // Boost length of a loaded TRIM1 code
    function automatic int boost_cycles(input logic [3:0] code);
        return (int'(code) < SLOW_TRIM1_CODES) ? SLOW_BOOST_CYCLES : BOOST_CYCLES;
    endfunction

    // Sequence follower
    // Starts right after the edge that entered KICK and checks every edge up
    // to READY. kick_periods is the number of edges spent in KICK.
    task automatic follow_sequence(input int kick_periods, input string where);
        expect_phase(KICK, {where, " kick start"});
        for (int i = 1; i < kick_periods; i++) begin
            tick();
            expect_phase(KICK, $sformatf("%s kick edge %0d", where, i));
        end
        tick();
        expect_phase(BOOST, {where, " boost start"});
        for (int i = 1; i < boost_cycles(trim1_q); i++) begin
            tick();
            expect_phase(BOOST, $sformatf("%s boost edge %0d", where, i));
        end
        tick();
        expect_phase(TAIL, {where, " tail start"});
        for (int i = 1; i < TAIL_CYCLES; i++) begin
            tick();
            expect_phase(TAIL, $sformatf("%s tail edge %0d", where, i));
        end
        tick();
        expect_phase(READY, {where, " ready"});
    endtask

    // Wake-up from power-down with steady codes and the loop already up
    task automatic wake_up(input string where);
        pd = 1'b1;
        loop_ok = 1'b0;
        tick(2);
        expect_reset({where, " in power-down"});
        pd = 1'b0;
        mid_period();
        loop_ok = 1'b1;
        for (int i = 1; i <= SYNC_EDGES; i++) begin
            tick();
            expect_reset($sformatf("%s sync edge %0d", where, i));
        end
        tick();
        expect_codes(trim1, trim2, {where, " codes at kick start"});
        follow_sequence(KICK_CYCLES, where);
    endtask

    // Move from READY to the start of a phase
    task automatic reach_phase(input phase_t phase, input string where);
        wake_up(where);
        if (phase == READY)
            return;
        pd = 1'b1;
        #1;
        pd = 1'b0;
        tick(SYNC_EDGES + 1);
        expect_phase(KICK, {where, " kick"});
        if (phase == KICK)
            return;
        tick(KICK_CYCLES);
        expect_phase(BOOST, {where, " boost"});
        if (phase == BOOST)
            return;
        tick(boost_cycles(trim1_q));
        expect_phase(TAIL, {where, " tail"});
    endtask

    initial begin
        // Power-on with PD high
        pd = 1'b1;
        clk = 1'b0;
        loop_ok = 1'b0;
        trim1 = 4'd5;
        trim2 = 4'd11;
        #1;
        expect_reset("power-on, no clock");
        tick(3);
        expect_reset("power-on, clock running");

        // Normal wake-up
        test_name = "wake-up";
        wake_up("wake-up");
        tick(6);
        expect_phase(READY, "wake-up, ready holds");
        expect_codes(4'd5, 4'd11, "wake-up, codes hold");

        // Wake-up with the loop up late
        // loop_ok rises between edges 6 and 7 after PD falls, is sampled on
        // edge 7 and through the synchroniser on edge 8, so BOOST starts on 9.
        test_name = "late loop";
        pd = 1'b1;
        loop_ok = 1'b0;
        tick(2);
        pd = 1'b0;
        tick(SYNC_EDGES + 1);
        expect_phase(KICK, "late loop, kick start");
        for (int i = SYNC_EDGES + 1; i < 6; i++) begin
            tick();
            expect_phase(KICK, "late loop, kick waits");
        end
        mid_period();
        loop_ok = 1'b1;
        tick(2);
        expect_phase(KICK, "late loop, loop_ok in synchroniser");
        if (KICK_CYCLES <= 6) begin
            tick();
            expect_phase(BOOST, "late loop, boost after synchroniser");
        end

        // PD in each phase
        test_name = "pd in phase";
        pd = 1'b1;
        loop_ok = 1'b1;
        tick(2);
        pd = 1'b0;
        tick(1);
        mid_period();
        pd = 1'b1;
        #1;
        expect_reset("pd during synchroniser");
        foreach (phases[i]) begin
            reach_phase(phases[i], {"pd in ", phase_name(phases[i])});
            mid_period();
            pd = 1'b1;
            #1;
            expect_reset({"pd in ", phase_name(phases[i]), ", no edge"});
            tick(2);
            expect_reset({"pd in ", phase_name(phases[i]), ", held"});
        end
        wake_up("after pd in phase");

        // loop_ok lost in READY and held over several edges
        test_name = "loop lost in ready";
        mid_period();
        loop_ok = 1'b0;
        #1;
        expect_phase(TAIL, "loop lost in ready, vref_rdy cleared at once");
        tick();
        expect_phase(KICK, "loop lost in ready, restart edge");
        expect_codes(4'd5, 4'd11, "loop lost in ready, codes kept");
        tick(3);
        expect_phase(KICK, "loop lost in ready, kick waits");
        mid_period();
        loop_ok = 1'b1;
        tick(2);
        expect_phase(KICK, "loop lost in ready, loop_ok in synchroniser");
        follow_sequence(1, "loop lost in ready, rerun from boost");

        // Short loop_ok pulse between two edges
        test_name = "short pulse";
        mid_period();
        loop_ok = 1'b0;
        #100;
        loop_ok = 1'b1;
        expect_phase(TAIL, "short pulse, vref_rdy cleared");
        #(HALF / 2);
        expect_phase(TAIL, "short pulse, no re-arm before the edge");
        tick();
        follow_sequence(KICK_CYCLES, "short pulse, restart");

        // loop_ok lost with the clock stopped
        test_name = "stopped clock";
        #(100us);
        loop_ok = 1'b0;
        #1;
        expect_phase(TAIL, "stopped clock, vref_rdy cleared at once");
        #(200us);
        loop_ok = 1'b1;
        #(200us);
        expect_phase(TAIL, "stopped clock, vref_rdy stays low");
        tick();
        follow_sequence(KICK_CYCLES, "stopped clock, restart on first edge");

        // loop_ok lost in BOOST and TAIL, short pulse
        foreach (phases[i]) begin
            if (phases[i] == BOOST || phases[i] == TAIL) begin
                test_name = {"loop lost in ", phase_name(phases[i])};
                reach_phase(phases[i], test_name);
                mid_period();
                loop_ok = 1'b0;
                #1000;
                loop_ok = 1'b1;
                expect_phase(phases[i], {test_name, ", no edge yet"});
                tick();
                follow_sequence(KICK_CYCLES, {test_name, ", restart"});
            end
        end

        // loop_ok lost in KICK
        // The sequence stays in KICK with no new restart and leaves it two
        // edges after loop_ok is back, or after KICK_CYCLES if that is later.
        test_name = "loop lost in kick";
        reach_phase(KICK, test_name);
        mid_period();
        loop_ok = 1'b0;
        tick(KICK_CYCLES + 2);
        expect_phase(KICK, "loop lost in kick, kick waits");
        mid_period();
        loop_ok = 1'b1;
        tick(2);
        expect_phase(KICK, "loop lost in kick, loop_ok in synchroniser");
        follow_sequence(1, "loop lost in kick, continues");

        // Short dropout in the last KICK period
        // The synchroniser misses it, the request holds KICK for one edge.
        test_name = "short dropout in kick";
        reach_phase(KICK, test_name);
        tick(KICK_CYCLES - 1);
        mid_period();
        loop_ok = 1'b0;
        #100;
        loop_ok = 1'b1;
        tick();
        expect_phase(KICK, "short dropout in kick, kick held");
        follow_sequence(1, "short dropout in kick, continues");

        // Clock stopped in BOOST and TAIL
        foreach (phases[i]) begin
            if (phases[i] == BOOST || phases[i] == TAIL) begin
                test_name = {"clock stopped in ", phase_name(phases[i])};
                reach_phase(phases[i], test_name);
                #(2ms);
                expect_phase(phases[i], {test_name, ", no ready"});
                mid_period();
                loop_ok = 1'b0;
                #(50us);
                loop_ok = 1'b1;
                expect_phase(phases[i], {test_name, ", loop dip"});
                tick();
                follow_sequence(KICK_CYCLES, {test_name, ", restart"});
            end
        end

        // Trim change after READY
        // trim1 changes one period before trim2. The pair is steady on the
        // second edge after trim2 changed and is taken on the third, on one
        // edge and in one piece.
        test_name = "trim change";
        wake_up(test_name);
        tick(2);
        mid_period();
        trim1 = 4'd9;
        tick();
        expect_codes(4'd5, 4'd11, "trim change, trim1 alone is not taken");
        mid_period();
        trim2 = 4'd2;
        tick(2);
        expect_phase(READY, "trim change, still ready before the taking edge");
        expect_codes(4'd5, 4'd11, "trim change, old codes before the taking edge");
        tick();
        expect_codes(4'd9, 4'd2, "trim change, new codes on one edge");
        follow_sequence(KICK_CYCLES, "trim change, restart");

        // Trim glitch shorter than two samples
        test_name = "trim glitch";
        tick(2);
        mid_period();
        trim1 = 4'd3;
        tick();
        trim1 = 4'd9;
        for (int i = 0; i < 4; i++) begin
            tick();
            expect_phase(READY, "trim glitch, ready stays");
            expect_codes(4'd9, 4'd2, "trim glitch, codes stay");
        end
        mid_period();
        trim2 = 4'd15;
        #2000;
        trim2 = 4'd2;
        tick(4);
        expect_phase(READY, "trim glitch between edges, ready stays");
        expect_codes(4'd9, 4'd2, "trim glitch between edges, codes stay");

        // Trim change in TAIL
        test_name = "trim change in tail";
        reach_phase(TAIL, test_name);
        expect_codes(4'd9, 4'd2, "trim change in tail, codes before");
        trim2 = 4'd7;
        tick(2);
        if (TAIL_CYCLES > 2) begin
            expect_phase(TAIL, "trim change in tail, tail runs on");
            expect_codes(4'd9, 4'd2, "trim change in tail, codes before the edge");
        end
        tick();
        expect_codes(4'd9, 4'd7, "trim change in tail, codes taken");
        expect_phase(KICK, "trim change in tail, restart");

        // Codes still moving at the first kick
        // The first kick starts with the reset codes, and the new code
        // restarts it one edge later.
        test_name = "codes moving at wake-up";
        pd = 1'b1;
        tick(2);
        pd = 1'b0;
        loop_ok = 1'b1;
        tick();
        mid_period();
        trim1 = 4'd12;
        tick(SYNC_EDGES);
        expect_phase(KICK, "codes moving at wake-up, kick start");
        expect_codes(TRIM_DEFAULT, TRIM_DEFAULT, "codes moving at wake-up, codes not steady");
        tick();
        expect_codes(4'd12, 4'd7, "codes moving at wake-up, codes taken");
        follow_sequence(KICK_CYCLES, "codes moving at wake-up, restarted kick");

        // Longer boost at the lowest TRIM1 codes, and the first code past them
        test_name = "slow codes";
        for (int code = 0; code <= SLOW_TRIM1_CODES && code < 16; code++) begin
            trim1 = 4'(code);
            wake_up($sformatf("slow codes, TRIM1 %0d", code));
            checks++;
            if (boost_cycles(trim1_q) != ((code < SLOW_TRIM1_CODES) ? SLOW_BOOST_CYCLES : BOOST_CYCLES))
                fail($sformatf("slow codes, TRIM1 %0d loaded as %0d", code, trim1_q));
        end

        $display("END seq_tb KICK=%0d BOOST=%0d TAIL=%0d SLOW_BOOST=%0d SLOW_CODES=%0d checks=%0d failures=%0d",
                 KICK_CYCLES, BOOST_CYCLES, TAIL_CYCLES, SLOW_BOOST_CYCLES, SLOW_TRIM1_CODES, checks, failures);
        $finish;
    end

endmodule
