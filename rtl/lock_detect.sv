// Lock and loss-of-lock detection

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pwin,
    input  logic       watch_lock,
    input  logic       watch_lol,
    input  logic       count_done,
    input  logic [9:0] count,
    input  logic [5:0] lock_cycles,
    input  logic [3:0] lol_cycles,
    output logic       acquired,
    output logic       lost
);

    localparam logic [9:0] COUNT_LOW  = 10'd254;
    localparam logic [9:0] COUNT_HIGH = 10'd258;

    logic [5:0] low_run;
    logic [3:0] high_run;
    logic       count_bad;

    // Count consecutive cycles of pwin low and of pwin high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_run  <= '0;
            high_run <= '0;
        end else begin
            if (!watch_lock || pwin) low_run <= '0;
            else if (low_run != lock_cycles) low_run <= low_run + 6'd1;

            if (!watch_lol || !pwin) high_run <= '0;
            else if (high_run != lol_cycles) high_run <= high_run + 4'd1;
        end
    end

    assign count_bad = count_done && ((count < COUNT_LOW) || (count > COUNT_HIGH));
    assign acquired  = watch_lock && (low_run == lock_cycles);
    assign lost      = watch_lol && ((high_run == lol_cycles) || count_bad);

endmodule
