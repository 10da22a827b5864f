// Reset test of the control logic

`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES = 400;
    localparam int WIDTH = 13;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       standby = 1'b0;
    logic       reg_we = 1'b0;
    logic [2:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       fb = 1'b0;
    logic       pwin = 1'b0;
    logic       en_bias, en_osc, en_div, en_cp, preset, lock, lol, cal_fail;
    logic [3:0] band;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int         unknowns;

    gopril_logic dut (.*);

    assign outputs = {en_bias, en_osc, en_div, en_cp, preset, band, lock, lol, cal_fail};

    always #5 clk = ~clk;

    // Mark every output bit that is ever x or z
    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    endtask

    initial begin
        // Hold reset for a few cycles with every input known
        repeat (4) @(posedge clk);
        #1 sample();

        // Release and watch the cold start
        rst_n = 1'b1;
        repeat (CYCLES) begin
            @(posedge clk);
            #1 sample();
        end

        unknowns = $countones(unknown);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "unknown outputs after reset: %b", unknown);
        $finish;
    end

endmodule
