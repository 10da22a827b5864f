// Band register and successive-approximation search

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       load,
    input  logic [3:0] load_code,
    input  logic       count_idle,
    input  logic       count_done,
    input  logic [9:0] count,
    output logic       count_start,
    output logic [3:0] code,
    output logic       done,
    output logic       fail
);

    localparam logic [2:0] SETTLE    = 3'd7;
    localparam logic [9:0] KEEP_MAX  = 10'd257;
    localparam logic [9:0] FAIL_LOW  = 10'd253;
    localparam logic [9:0] FAIL_HIGH = 10'd259;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } state_t;

    state_t     state;
    logic [2:0] timer;
    logic [1:0] bit_index;
    logic [3:0] kept;
    logic       kept_any;
    logic [9:0] kept_count;
    logic       zero_trial;
    logic       in_range;

    assign in_range    = (count <= KEEP_MAX);
    assign count_start = (state == SETTLING) && (timer == '0) && count_idle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            bit_index  <= '0;
            kept       <= '0;
            kept_any   <= 1'b0;
            kept_count <= '0;
            zero_trial <= 1'b0;
            code       <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            // Try the MSB first
                            code       <= 4'b1000;
                            kept       <= '0;
                            kept_any   <= 1'b0;
                            bit_index  <= 2'd3;
                            zero_trial <= 1'b0;
                            fail       <= 1'b0;
                            timer      <= SETTLE;
                            state      <= SETTLING;
                        end else if (load) begin
                            code <= load_code;
                            fail <= 1'b0;
                        end
                    end

                    SETTLING: begin
                        if (timer != '0) timer <= timer - 3'd1;
                        else if (count_idle) state <= COUNTING;
                    end

                    default: begin
                        if (count_done) begin
                            if (zero_trial) begin
                                // Judge code 0000 by its own count
                                fail  <= (count < FAIL_LOW) || (count > FAIL_HIGH);
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (bit_index == 2'd0 && (in_range || kept_any)) begin
                                // Finish on the last kept trial
                                code  <= in_range ? code : kept;
                                fail  <= in_range ? ((count < FAIL_LOW) || (count > FAIL_HIGH))
                                                  : ((kept_count < FAIL_LOW) || (kept_count > FAIL_HIGH));
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (bit_index == 2'd0) begin
                                // Count code 0000 when no trial was kept
                                code       <= 4'b0000;
                                zero_trial <= 1'b1;
                                timer      <= SETTLE;
                                state      <= SETTLING;
                            end else begin
                                // Keep the bit and try the next one down
                                code      <= (in_range ? code : kept) | (4'b0001 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                                timer     <= SETTLE;
                                state     <= SETTLING;
                            end

                            if (in_range) begin
                                kept       <= code;
                                kept_any   <= 1'b1;
                                kept_count <= count;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
