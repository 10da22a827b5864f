// Gopril control logic

module gopril_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       fb,
    input  logic       pwin,
    output logic       en_bias,
    output logic       en_osc,
    output logic       en_div,
    output logic       en_cp,
    output logic       preset,
    output logic [3:0] band,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    logic       rst_sync_n;
    logic       standby_s;
    logic       pwin_s;
    logic       restart;
    logic       force_band;
    logic       lol_clear;
    logic       search_on_lol;
    logic [3:0] forced_band;
    logic [5:0] lock_cycles;
    logic [3:0] lol_cycles;
    logic       search_start;
    logic       search_abort;
    logic       search_load;
    logic       search_done;
    logic       search_fail;
    logic       search_count_start;
    logic       watch_count_start;
    logic       count_abort;
    logic       count_idle;
    logic       count_done;
    logic [9:0] count;
    logic       watch_lock;
    logic       watch_lol;
    logic       acquired;
    logic       lost;

    reset_sync u_reset_sync (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // Asynchronous inputs
    sync2 u_standby_sync (
        .clk  (clk),
        .rst_n(rst_sync_n),
        .d    (standby),
        .q    (standby_s)
    );

    sync2 u_pwin_sync (
        .clk  (clk),
        .rst_n(rst_sync_n),
        .d    (pwin),
        .q    (pwin_s)
    );

    registers u_registers (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .we           (reg_we),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .restart      (restart),
        .force_band   (force_band),
        .lol_clear    (lol_clear),
        .search_on_lol(search_on_lol),
        .forced_band  (forced_band),
        .lock_cycles  (lock_cycles),
        .lol_cycles   (lol_cycles)
    );

    sequencer u_sequencer (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .standby      (standby_s),
        .restart      (restart),
        .force_band   (force_band),
        .lol_clear    (lol_clear),
        .search_on_lol(search_on_lol),
        .search_done  (search_done),
        .search_fail  (search_fail),
        .count_idle   (count_idle),
        .acquired     (acquired),
        .lost         (lost),
        .search_start (search_start),
        .search_abort (search_abort),
        .search_load  (search_load),
        .count_start  (watch_count_start),
        .count_abort  (count_abort),
        .watch_lock   (watch_lock),
        .watch_lol    (watch_lol),
        .en_bias      (en_bias),
        .en_osc       (en_osc),
        .en_div       (en_div),
        .en_cp        (en_cp),
        .preset       (preset),
        .lock         (lock),
        .lol          (lol),
        .cal_fail     (cal_fail)
    );

    band_search u_band_search (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .start      (search_start),
        .abort      (search_abort),
        .load       (search_load),
        .load_code  (forced_band),
        .count_idle (count_idle),
        .count_done (count_done),
        .count      (count),
        .count_start(search_count_start),
        .code       (band),
        .done       (search_done),
        .fail       (search_fail)
    );

    fb_counter u_fb_counter (
        .clk  (clk),
        .rst_n(rst_sync_n),
        .fb   (fb),
        .start(search_count_start || watch_count_start),
        .abort(count_abort),
        .idle (count_idle),
        .done (count_done),
        .count(count)
    );

    lock_detect u_lock_detect (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .pwin       (pwin_s),
        .watch_lock (watch_lock),
        .watch_lol  (watch_lol),
        .count_done (count_done),
        .count      (count),
        .lock_cycles(lock_cycles),
        .lol_cycles (lol_cycles),
        .acquired   (acquired),
        .lost       (lost)
    );

endmodule
