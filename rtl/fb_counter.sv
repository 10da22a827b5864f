// Feedback clock counter

module fb_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       start,
    input  logic       abort,
    output logic       idle,
    output logic       done,
    output logic [9:0] count
);

    localparam logic [8:0] WINDOW = 9'd256;
    localparam logic [8:0] DRAIN  = 9'd6;

    typedef enum logic [1:0] {
        IDLE,
        OPEN,
        CLOSING
    } state_t;

    state_t     state;
    logic [8:0] timer;
    logic       gate;
    logic       gate_fb;
    logic       complete;
    logic [9:0] edges;
    logic [9:0] sample;
    logic [9:0] base;

    // Gate into the fb domain
    sync2 u_gate_sync (
        .clk  (fb),
        .rst_n(rst_n),
        .d    (gate),
        .q    (gate_fb)
    );

    // Count fb edges while the gate is open
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) edges <= '0;
        else if (gate_fb) edges <= edges + 10'd1;
    end

    // Sample the count every cycle, but use it only while the counter is stopped. The base is
    // taken while idle and the end after the drain, at least two fb periods after the gate shuts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            timer    <= '0;
            gate     <= 1'b0;
            complete <= 1'b0;
            sample   <= '0;
            base     <= '0;
            count    <= '0;
            done     <= 1'b0;
        end else begin
            sample <= edges;
            done   <= 1'b0;

            case (state)
                IDLE: begin
                    base <= sample;
                    if (start) begin
                        gate  <= 1'b1;
                        timer <= WINDOW - 9'd1;
                        state <= OPEN;
                    end
                end

                OPEN: begin
                    if (abort || timer == '0) begin
                        gate     <= 1'b0;
                        complete <= !abort;
                        timer    <= DRAIN - 9'd1;
                        state    <= CLOSING;
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end

                default: begin
                    if (abort) complete <= 1'b0;
                    if (timer == '0) begin
                        state <= IDLE;
                        if (complete && !abort) begin
                            done  <= 1'b1;
                            count <= sample - base;
                        end
                    end else begin
                        timer <= timer - 9'd1;
                    end
                end
            endcase
        end
    end

    assign idle = (state == IDLE);

endmodule
