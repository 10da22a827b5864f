// Register block

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic       restart,
    output logic       force_band,
    output logic       lol_clear,
    output logic       search_on_lol,
    output logic [3:0] forced_band,
    output logic [5:0] lock_cycles,
    output logic [3:0] lol_cycles
);

    localparam logic [2:0] CONTROL    = 3'd0;
    localparam logic [2:0] FORCED     = 3'd1;
    localparam logic [2:0] THRESHOLDS = 3'd3;

    logic [4:0] lock_field;
    logic [2:0] lol_field;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart       <= 1'b0;
            force_band    <= 1'b0;
            lol_clear     <= 1'b0;
            search_on_lol <= 1'b0;
            forced_band   <= '0;
            lock_field    <= 5'd31;
            lol_field     <= 3'd3;
        end else begin
            restart    <= 1'b0;
            force_band <= 1'b0;
            lol_clear  <= 1'b0;

            if (we) begin
                case (addr)
                    CONTROL: begin
                        restart       <= wdata[0];
                        force_band    <= wdata[1];
                        search_on_lol <= wdata[2];
                        lol_clear     <= wdata[3];
                    end
                    FORCED:     forced_band <= wdata[3:0];
                    THRESHOLDS: {lol_field, lock_field} <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // Thresholds are written as cycles minus one
    assign lock_cycles = {1'b0, lock_field} + 6'd1;
    assign lol_cycles  = {1'b0, lol_field} + 4'd1;

endmodule
