`timescale 1ns / 1ps

`ifndef CULVET_CORNER
`define CULVET_CORNER "tt"
`endif

// Both outputs of the model for every pair of trim codes over 0 to 70 C
module trim_table_tb #(
    parameter real VDD = 1.8
);

    localparam real HALF_PERIOD = 15258.789;
    localparam int TEMPERATURES = 15;
    localparam int TIMEOUT_PERIODS = 20;

    real vdd = VDD;
    real temp = 27.0;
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

    real high1, low1, sum1, high2, low2, sum2, room1, room2, tc1, tc2;
    real best_tc1[16], best_tc2[16];
    int best_code2[16];
    int waited, failures;

    initial begin
        failures = 0;
        #10 pd = 1'b1;
        #1000 pd = 1'b0;
        $display("corner %s vdd %.3f", `CULVET_CORNER, VDD);
        $display("trim1 trim2 vref1_27c_mv vref2_27c_mv vref1_tc_ppm vref2_tc_ppm");
        for (int code1 = 0; code1 < 16; code1++) begin
            best_tc2[code1] = 1e30;
            for (int code2 = 0; code2 < 16; code2++) begin
                trim1 = code1[3:0];
                trim2 = code2[3:0];
                waited = 0;
                while ((dut.trim1_q !== trim1 || dut.trim2_q !== trim2) && waited < TIMEOUT_PERIODS) begin
                    @(posedge clk);
                    waited++;
                end
                if (dut.trim1_q !== trim1 || dut.trim2_q !== trim2) begin
                    $display("FAIL codes %0d/%0d never registered", code1, code2);
                    failures++;
                    continue;
                end

                // box method over 0 to 70 C in 5 C steps
                high1 = -1e30; low1 = 1e30; sum1 = 0.0;
                high2 = -1e30; low2 = 1e30; sum2 = 0.0;
                for (int step = 0; step < TEMPERATURES; step++) begin
                    temp = 5.0 * step;
                    #1;
                    if (dut.vref1_final > high1) high1 = dut.vref1_final;
                    if (dut.vref1_final < low1) low1 = dut.vref1_final;
                    if (dut.vref2_final > high2) high2 = dut.vref2_final;
                    if (dut.vref2_final < low2) low2 = dut.vref2_final;
                    sum1 += dut.vref1_final;
                    sum2 += dut.vref2_final;
                end
                temp = 27.0;
                #1;
                room1 = dut.vref1_final;
                room2 = dut.vref2_final;
                tc1 = (high1 - low1) / (sum1 / TEMPERATURES) / 70.0 * 1e6;
                tc2 = (high2 - low2) / (sum2 / TEMPERATURES) / 70.0 * 1e6;
                $display("%5d %5d %12.3f %12.3f %12.2f %12.2f", code1, code2, room1 * 1e3, room2 * 1e3, tc1, tc2);
                if (code2 == 8) best_tc1[code1] = tc1;
                if (tc2 < best_tc2[code1]) begin
                    best_tc2[code1] = tc2;
                    best_code2[code1] = code2;
                end
            end
        end

        // best codes, searched as the TC bench does: TRIM1 at TRIM2 8, then TRIM2
        begin
            int best1;
            best1 = 8;
            for (int code1 = 0; code1 < 16; code1++)
                if (best_tc1[code1] < best_tc1[best1]) best1 = code1;
            $display("best trim1 %0d vref1_tc_ppm %.2f best trim2 %0d vref2_tc_ppm %.2f",
                     best1, best_tc1[best1], best_code2[best1], best_tc2[best1]);
        end
        $display("failures %0d", failures);
        $finish;
    end
endmodule
