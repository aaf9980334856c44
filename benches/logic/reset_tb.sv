`timescale 1ns / 1ps

// Reset test of culvet_seq: unknown and random flop states and inputs, then PD.
module reset_tb;

    localparam int TRIALS      = 16;
    localparam int HELD_EDGES  = 3;
    localparam int AFTER_EDGES = 20;
    localparam realtime HALF   = 15258.789;
    localparam logic [3:0] TRIM_RESET = 4'b1000;

    logic       pd, clk, loop_ok;
    logic [3:0] trim1, trim2;
    logic       vref_rdy, replica_en, boost_en;
    logic [3:0] trim1_q, trim2_q;

    culvet_seq dut (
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

    localparam logic [10:0] RESET_OUTPUTS = {3'b000, TRIM_RESET, TRIM_RESET};

    int seed;
    string start_inputs;
    int unknown_bits;
    int failed_trials;
    logic [10:0] unknown_seen;
    string unknown_where;
    string value_failure;

    function automatic logic [10:0] outputs();
        return {vref_rdy, replica_en, boost_en, trim1_q, trim2_q};
    endfunction

    function automatic logic [10:0] unknown_mask(input logic [10:0] value);
        logic [10:0] mask;
        for (int i = 0; i < 11; i++)
            mask[i] = (value[i] !== 1'b0 && value[i] !== 1'b1);
        return mask;
    endfunction

    // A conditional operator pads the shorter string with spaces in Icarus
    function automatic string kind(input bit unknown);
        if (unknown)
            return "unknown";
        return "random";
    endfunction

    function automatic logic [31:0] draw();
        return $random(seed);
    endfunction

    // Known outputs must equal the reset values
    task automatic check_outputs(input string where, input bit expect_reset);
        logic [10:0] value;
        value = outputs();
        unknown_seen |= unknown_mask(value);
        if (unknown_mask(value) != '0 && unknown_where == "")
            unknown_where = $sformatf("%s: outputs %b", where, value);
        if (expect_reset && unknown_mask(value) == '0 && value !== RESET_OUTPUTS && value_failure == "")
            value_failure = $sformatf("%s: outputs %b, reset values %b", where, value, RESET_OUTPUTS);
    endtask

    // Random values into every state register of the sequencer. Icarus's
    // $deposit passes integers, so an unknown state exists only at time 0,
    // and each run of this test starts with one trial from there.
    task automatic deposit;
        $deposit(dut.phase, draw() & 7);
        $deposit(dut.run_sync, draw() & 3);
        $deposit(dut.loop_sync, draw() & 3);
        $deposit(dut.trim_sync1, draw() & 255);
        $deposit(dut.trim_sync2, draw() & 255);
        $deposit(dut.count, draw() & 7);
        $deposit(dut.restart_request, draw() & 1);
        $deposit(dut.replica_en, draw() & 1);
        $deposit(dut.boost_en, draw() & 1);
        $deposit(dut.trim1_q, draw() & 15);
        $deposit(dut.trim2_q, draw() & 15);
        $deposit(dut.vref_rdy, draw() & 1);
    endtask

    task automatic drive_inputs(input bit unknown);
        logic [31:0] bits;
        bits = draw();
        if (unknown)
            {clk, loop_ok, trim1, trim2} = 'x;
        else
            {clk, loop_ok, trim1, trim2} = bits[9:0];
    endtask

    task automatic clock_edges(input int count, input bit unknown_inputs, input string where, input bit expect_reset);
        repeat (count) begin
            clk = 1'b0;
            #(HALF);
            clk = 1'b1;
            #(HALF / 2);
            drive_inputs(unknown_inputs);
            clk = 1'b1;
            #(HALF / 2);
            check_outputs(where, expect_reset);
        end
        clk = 1'b0;
    endtask

    // One trial: states and inputs unknown or random, then PD high with the
    // inputs as they are, a few edges with PD held, and a release with known
    // inputs after which no output may become unknown.
    task automatic trial(input int number, input bit unknown_inputs);
        unknown_where = "";
        value_failure = "";
        unknown_seen = '0;

        // The states go in while PD and loop_ok are inactive. A flop whose
        // asynchronous clear is already asserted cannot hold a one, and a
        // deposit there would only show that Verilog clears on the edge.
        if (number > 0) begin
            pd = 1'b0;
            loop_ok = 1'b1;
            #1;
            deposit();
            #1;
            pd = unknown_inputs ? 1'bx : 1'b0;
            drive_inputs(unknown_inputs);
            #(HALF);
        end

        pd = 1'b1;
        #1;
        check_outputs("just after PD", 1'b1);
        #(HALF);
        check_outputs("PD high, no edge", 1'b1);
        clock_edges(HELD_EDGES, unknown_inputs, "PD high, clock running", 1'b1);

        loop_ok = 1'b1;
        trim1 = draw();
        trim2 = draw();
        #(HALF);
        pd = 1'b0;
        clock_edges(AFTER_EDGES, 1'b0, "after PD fell", 1'b0);

        // An output bit counts once per trial, however often it is unknown
        unknown_bits += $countones(unknown_seen);
        if (unknown_where != "")
            $display("UNKNOWN reset_trial_%0d (state %s, inputs %s): %0d output bits, first %s", number,
                     kind(number == 0), kind(unknown_inputs), $countones(unknown_seen), unknown_where);
        if (value_failure != "") begin
            failed_trials++;
            $display("FAIL reset_trial_%0d (state %s, inputs %s): %s", number,
                     kind(number == 0), kind(unknown_inputs), value_failure);
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("start_inputs=%s", start_inputs)
            || (start_inputs != "unknown" && start_inputs != "random"))
            $fatal(1, "reset_tb: +seed=N and +start_inputs=unknown or random are required");

        // The first trial starts from the simulator's unknown state, the
        // others from random states, with the inputs alternating.
        trial(0, start_inputs == "unknown");
        for (int number = 1; number < TRIALS; number++)
            trial(number, number % 2 == 0);

        $display("logic_reset_trials = %0d", TRIALS);
        $display("logic_reset_failures = %0d", failed_trials);
        $display("logic_reset_unknowns = %0d", unknown_bits);
        $finish(0);
    end

endmodule
