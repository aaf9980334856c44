`timescale 1ns / 1ps

`ifndef CULVET_CORNER
`define CULVET_CORNER "tt"
`endif

// Wake-ups of the model from random PD and trim timings: every VREF_RDY rise
// must find both outputs within 1 % of their final values.
module wakeup_tb #(
    parameter real VDD = 1.8,
    parameter real TEMP = 27.0,
    parameter int SEED = 1,
    parameter int RUNS = 300
);

    localparam real HALF_PERIOD = 15258.789;
    localparam real TOLERANCE = 0.01;

    real vdd = VDD;
    real temp = TEMP;
    logic pd = 1'b0;
    logic clk = 1'b0;
    logic [3:0] trim1 = 4'd8;
    logic [3:0] trim2 = 4'd8;
    real vref1, vref2;
    logic vref_rdy;

    // Icarus 13 does not pass a string parameter on into the model, so the corner
    // comes in as a macro.
    culvet_model #(.CORNER(`CULVET_CORNER)) dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    int seed = SEED;
    int rises = 0, late = 0, pd_faults = 0;
    real error1, error2, worst1 = 0.0, worst2 = 0.0;

    // every rise of VREF_RDY
    always @(posedge vref_rdy) begin
        error1 = (vref1 - dut.vref1_final) / dut.vref1_final;
        error2 = (vref2 - dut.vref2_final) / dut.vref2_final;
        error1 = error1 < 0 ? -error1 : error1;
        error2 = error2 < 0 ? -error2 : error2;
        rises++;
        if (error1 > worst1) worst1 = error1;
        if (error2 > worst2) worst2 = error2;
        if (error1 > TOLERANCE || error2 > TOLERANCE) begin
            late++;
            $display("late at %.1f us: VREF1 %.2f %%, VREF2 %.2f %% from final, codes %0d/%0d",
                     $realtime / 1000.0, 100.0 * error1, 100.0 * error2, dut.trim1_q, dut.trim2_q);
        end
    end

    // PD high holds both outputs at 0 and VREF_RDY low
    always @(negedge clk) begin
        if (pd && $realtime > 1000.0 && (vref1 != 0.0 || vref2 != 0.0 || vref_rdy !== 1'b0))
            pd_faults++;
    end

    function automatic int uniform(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    initial begin
        #10 pd = 1'b1;
        #1000;
        for (int run = 0; run < RUNS; run++) begin
            // PD high for 5 to 200 us, codes set at a random time within it
            trim1 = uniform(0, 15);
            trim2 = uniform(0, 15);
            pd = 1'b1;
            #(1000.0 * uniform(5, 200));
            pd = 1'b0;

            // low for 0.1 to 1.5 ms, with up to two code changes at random times
            repeat (uniform(0, 2)) begin
                #(1000.0 * uniform(1, 600));
                if (uniform(0, 1)) trim1 = uniform(0, 15);
                else trim2 = uniform(0, 15);
            end
            #(1000.0 * uniform(100, 1500));
        end
        pd = 1'b1;
        #1000;
        $display("corner %s vdd %.3f temp %.1f seed %0d runs %0d", `CULVET_CORNER, VDD, TEMP, SEED, RUNS);
        $display("rises %0d late %0d worst_vref1_pct %.3f worst_vref2_pct %.3f pd_faults %0d",
                 rises, late, 100.0 * worst1, 100.0 * worst2, pd_faults);
        $finish;
    end
endmodule
