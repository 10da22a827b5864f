// Start-up, standby and band command sequencer

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic standby,
    input  logic restart,
    input  logic force_band,
    input  logic lol_clear,
    input  logic search_on_lol,
    input  logic search_done,
    input  logic search_fail,
    input  logic count_idle,
    input  logic acquired,
    input  logic lost,
    output logic search_start,
    output logic search_abort,
    output logic search_load,
    output logic count_start,
    output logic count_abort,
    output logic watch_lock,
    output logic watch_lol,
    output logic en_bias,
    output logic en_osc,
    output logic en_div,
    output logic en_cp,
    output logic preset,
    output logic lock,
    output logic lol,
    output logic cal_fail
);

    localparam logic [7:0] BIAS_CYCLES = 8'd128;
    localparam logic [7:0] OSC_CYCLES  = 8'd32;

    typedef enum logic [3:0] {
        RESET,
        BIAS_WAIT,
        OSC_WAIT,
        WAKE_WAIT,
        RELEASE,
        SEARCH,
        LOCK_WAIT,
        LOCKED,
        FAILED
    } state_t;

    // Standby is a flag beside the state, so that any state can be parked without a state of its own
    state_t     state, state_next;
    logic       parked, parked_next;
    logic [7:0] timer, timer_next;
    logic       pending_restart, pending_restart_next;
    logic       pending_force, pending_force_next;
    logic       band_valid, band_valid_next;
    logic       cal_fail_next;
    logic       lol_next;
    logic       take;
    logic [5:0] enables_next;

    always_comb begin
        state_next      = state;
        parked_next     = parked;
        timer_next      = (timer != '0) ? timer - 8'd1 : timer;
        band_valid_next = band_valid;
        cal_fail_next   = cal_fail;
        lol_next        = lol && !lol_clear;
        take            = 1'b0;
        search_start    = 1'b0;
        search_abort    = 1'b0;
        search_load     = 1'b0;
        count_start     = 1'b0;
        count_abort     = 1'b0;

        if (!parked && standby) begin
            // Park at once from any state, keeping the band
            parked_next  = 1'b1;
            search_abort = (state == SEARCH);
            count_abort  = 1'b1;
        end else if (parked) begin
            if (pending_force) begin
                // Store a forced band while parked
                take            = 1'b1;
                search_load     = 1'b1;
                band_valid_next = 1'b1;
                cal_fail_next   = 1'b0;
            end else if (!standby) begin
                parked_next = 1'b0;
                if (band_valid) begin
                    state_next = WAKE_WAIT;
                    timer_next = OSC_CYCLES - 8'd1;
                end else begin
                    state_next = BIAS_WAIT;
                    timer_next = BIAS_CYCLES - 8'd1;
                end
            end
        end else begin
            case (state)
                RESET: begin
                    state_next = BIAS_WAIT;
                    timer_next = BIAS_CYCLES - 8'd1;
                end

                BIAS_WAIT: begin
                    if (timer == '0) begin
                        state_next = OSC_WAIT;
                        timer_next = OSC_CYCLES - 8'd1;
                    end
                end

                OSC_WAIT, WAKE_WAIT: begin
                    if (timer == '0) begin
                        take = 1'b1;
                        if (pending_force) begin
                            search_load = 1'b1;
                            state_next  = RELEASE;
                        end else if (state == OSC_WAIT || pending_restart) begin
                            search_start = 1'b1;
                            state_next   = SEARCH;
                        end else begin
                            state_next = RELEASE;
                        end
                    end
                end

                RELEASE: begin
                    // Keep the pump off for the dividers' first cycle, because fb's first edge
                    // comes about one reference period after the release
                    state_next = LOCK_WAIT;
                end

                SEARCH: begin
                    if (search_done) begin
                        take = 1'b1;
                        if (pending_force) begin
                            search_load = 1'b1;
                            state_next  = LOCK_WAIT;
                        end else if (pending_restart) begin
                            search_start = 1'b1;
                        end else if (search_fail) begin
                            cal_fail_next = 1'b1;
                            state_next    = FAILED;
                        end else begin
                            band_valid_next = 1'b1;
                            state_next      = LOCK_WAIT;
                        end
                    end
                end

                default: begin
                    // Locked, waiting for lock or failed: band commands act at once
                    if (pending_force) begin
                        take        = 1'b1;
                        search_load = 1'b1;
                        state_next  = LOCK_WAIT;
                    end else if (pending_restart) begin
                        take         = 1'b1;
                        search_start = 1'b1;
                        state_next   = SEARCH;
                    end else if (state == LOCK_WAIT && acquired) begin
                        state_next = LOCKED;
                    end else if (state == LOCKED && lost) begin
                        lol_next = 1'b1;
                        if (search_on_lol) begin
                            search_start = 1'b1;
                            state_next   = SEARCH;
                        end else begin
                            state_next = LOCK_WAIT;
                        end
                    end else if (state == LOCKED && count_idle) begin
                        // Watch the count while locked
                        count_start = 1'b1;
                    end

                    if (state == LOCKED && state_next != LOCKED) count_abort = 1'b1;
                end
            endcase

            // Set band_valid on a forced band and clear it at every search start
            if (search_load) begin
                band_valid_next = 1'b1;
                cal_fail_next   = 1'b0;
            end
            if (search_start) begin
                band_valid_next = 1'b0;
                cal_fail_next   = 1'b0;
            end
        end

        // Hold one band command, the latest written
        pending_force_next   = pending_force && !take;
        pending_restart_next = pending_restart && !take && !search_start;
        if (force_band) begin
            pending_force_next   = 1'b1;
            pending_restart_next = 1'b0;
        end else if (restart) begin
            pending_force_next   = 1'b0;
            pending_restart_next = 1'b1;
        end
    end

    // Decode the enables of the next state so that each leaves a flop
    always_comb begin
        if (parked_next) begin
            enables_next = 6'b100010;
        end else begin
            case (state_next)
                RESET:                   enables_next = 6'b000010;
                BIAS_WAIT:               enables_next = 6'b100010;
                OSC_WAIT, WAKE_WAIT:     enables_next = 6'b110010;
                RELEASE, SEARCH, FAILED: enables_next = 6'b111010;
                LOCK_WAIT:               enables_next = 6'b111100;
                default:                 enables_next = 6'b111101;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            parked          <= 1'b0;
            timer           <= '0;
            pending_restart <= 1'b0;
            pending_force   <= 1'b0;
            band_valid      <= 1'b0;
            cal_fail        <= 1'b0;
            lol             <= 1'b0;
            {en_bias, en_osc, en_div, en_cp, preset, lock} <= 6'b000010;
        end else begin
            state           <= state_next;
            parked          <= parked_next;
            timer           <= timer_next;
            pending_restart <= pending_restart_next;
            pending_force   <= pending_force_next;
            band_valid      <= band_valid_next;
            cal_fail        <= cal_fail_next;
            lol             <= lol_next;
            {en_bias, en_osc, en_div, en_cp, preset, lock} <= enables_next;
        end
    end

    assign watch_lock = (state == LOCK_WAIT) && !parked && !search_load;
    assign watch_lol  = (state == LOCKED) && !parked;

endmodule
