// Control logic of the synthesiser, clocked by the reference.
module panhold_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       div_clk,
    input  logic       sched_high,
    input  logic       sched_low,
    input  logic       mon_high,
    input  logic       mon_low,
    input  logic       avg_high,
    input  logic       avg_low,
    input  logic       vint_high,
    input  logic       vint_low,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       lol,
    output logic       ring_en,
    output logic [3:0] band,
    output logic [1:0] fine_range,
    output logic [4:0] divide_n,
    output logic       vint_preset,
    output logic       hold_preset,
    output logic       pump_en,
    output logic       sample_en,
    output logic       average_fast,
    output logic [4:0] gain_code,
    output logic [3:0] delay_code,
    output logic [2:0] base_trim,
    output logic [6:0] mon_threshold,
    output logic       recentre_up,
    output logic       recentre_down
);

    localparam logic [3:0] DELAY_NOMINAL = 4'd8;

    // REGISTERS
    logic        start, calibrate, relock_test, clear;
    logic [4:0]  channel, calibrate_first, calibrate_last;
    logic [6:0]  window;
    logic        base_trim_up, base_trim_down;
    logic        table_write, table_tracking;
    logic [3:0]  table_band;
    logic [4:0]  table_data, table_read;
    logic        busy;
    logic [15:0] trim_failed;
    logic [15:0][1:0] fine_ranges;
    logic [15:0] low_alpha;
    logic [3:0]  majority;
    logic [6:0]  excursion;
    logic [7:0]  relock_count;
    logic [3:0]  state_code;

    regs registers (
        .clk             (ref_clk),
        .rst_n           (rst_n),
        .address         (reg_addr),
        .write_data      (reg_wdata),
        .write_enable    (reg_we),
        .read_data       (reg_rdata),
        .start           (start),
        .calibrate       (calibrate),
        .relock_test     (relock_test),
        .clear           (clear),
        .channel         (channel),
        .window          (window),
        .calibrate_first (calibrate_first),
        .calibrate_last  (calibrate_last),
        .base_trim       (base_trim),
        .majority        (majority),
        .base_trim_up    (base_trim_up),
        .base_trim_down  (base_trim_down),
        .table_write     (table_write),
        .table_band      (table_band),
        .table_tracking  (table_tracking),
        .table_data      (table_data),
        .table_read      (table_read),
        .lock            (lock),
        .lol             (lol),
        .busy            (busy),
        .trim_failed     (trim_failed),
        .fine_ranges     (fine_ranges),
        .low_alpha       (low_alpha),
        .excursion       (excursion),
        .relock_count    (relock_count),
        .band            (band),
        .state           (state_code)
    );

    // SEQUENCER
    logic       locked, lol_event;
    logic       search_start, search_done, search_run;
    logic [3:0] search_band;
    logic       trim_start, trim_done, trim_fail, trim_run;
    logic       trim_low_alpha;
    logic [1:0] trim_range;
    logic       relock_start, relock_done;
    logic       monitor_active, monitor_armed, schedule_enable, hold_acquisition;
    logic       lock_claim;
    logic [3:0] stored_band;

    sequencer control (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .en               (en),
        .start            (start),
        .calibrate        (calibrate),
        .relock_test      (relock_test),
        .channel          (channel),
        .calibrate_first  (calibrate_first),
        .calibrate_last   (calibrate_last),
        .vint_high        (vint_high),
        .vint_low         (vint_low),
        .avg_high         (avg_high),
        .avg_low          (avg_low),
        .locked           (locked),
        .lol_event        (lol_event),
        .search_start     (search_start),
        .search_done      (search_done),
        .search_band      (search_band),
        .trim_start       (trim_start),
        .trim_done        (trim_done),
        .trim_fail        (trim_fail),
        .trim_low_alpha   (trim_low_alpha),
        .trim_range       (trim_range),
        .relock_start     (relock_start),
        .relock_done      (relock_done),
        .ring_en          (ring_en),
        .vint_preset      (vint_preset),
        .hold_preset      (hold_preset),
        .pump_en          (pump_en),
        .sample_en        (sample_en),
        .average_fast     (average_fast),
        .band             (stored_band),
        .divide_n         (divide_n),
        .search_run       (search_run),
        .trim_run         (trim_run),
        .monitor_active   (monitor_active),
        .monitor_armed    (monitor_armed),
        .schedule_enable  (schedule_enable),
        .hold_acquisition (hold_acquisition),
        .base_trim_up     (base_trim_up),
        .base_trim_down   (base_trim_down),
        .lock_claim       (lock_claim),
        .busy             (busy),
        .trim_failed      (trim_failed),
        .fine_ranges      (fine_ranges),
        .low_alpha        (low_alpha),
        .state_code       (state_code)
    );

    // BAND SEARCH
    logic [3:0] search_trial;
    logic       search_busy;
    logic [9:0] search_count;

    band_search search (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .enable     (search_run),
        .start      (search_start),
        .busy       (search_busy),
        .done       (search_done),
        .band       (search_trial),
        .last_count (search_count)
    );

    assign search_band = search_trial;
    assign band        = search_busy ? search_trial : stored_band;

    // SCHEDULE AND TABLE
    logic       trim_busy, trim_step, trim_single, trim_write, trim_write_tracking;
    logic [4:0] trim_code, trim_write_code;
    logic [6:0] trim_threshold;
    logic [4:0] acquisition_code, tracking_code;
    logic       table_enable;
    logic       table_end;
    logic [4:0] table_code;

    assign table_enable = trim_write || table_write;
    assign table_end    = trim_write ? trim_write_tracking : table_tracking;
    assign table_code   = trim_write ? trim_write_code : table_data;

    schedule gain_schedule (
        .clk              (ref_clk),
        .rst_n            (rst_n),
        .enable           (schedule_enable),
        .high             (sched_high),
        .low              (sched_low),
        .band             (stored_band),
        .freeze           (trim_busy || hold_acquisition),
        .frozen_code      (trim_busy ? trim_code : acquisition_code),
        .write_enable     (table_enable),
        .write_band       (trim_write ? stored_band : table_band),
        .write_tracking   (table_end),
        .write_code       (table_code),
        .read_band        (table_band),
        .read_tracking    (table_tracking),
        .read_code        (table_read),
        .acquisition_code (acquisition_code),
        .tracking_code    (tracking_code),
        .gain_code        (gain_code)
    );

    // TRIM
    trim table_trim (
        .clk               (ref_clk),
        .rst_n             (rst_n),
        .enable            (trim_run),
        .start             (trim_start),
        .majority          (majority),
        .divide_n          (divide_n),
        .mon_high          (mon_high),
        .mon_low           (mon_low),
        .reset_acquisition (acquisition_code),
        .reset_tracking    (tracking_code),
        .busy              (trim_busy),
        .done              (trim_done),
        .fail              (trim_fail),
        .low_alpha         (trim_low_alpha),
        .fine_range        (trim_range),
        .delay_step        (trim_step),
        .single_step       (trim_single),
        .code              (trim_code),
        .threshold         (trim_threshold),
        .write_enable      (trim_write),
        .write_tracking    (trim_write_tracking),
        .write_code        (trim_write_code)
    );

    // MONITOR
    logic       relock_step, relock_busy;
    logic [6:0] monitor_threshold;

    monitor phase_monitor (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .active        (monitor_active),
        .armed         (monitor_armed),
        .mon_high      (mon_high),
        .mon_low       (mon_low),
        .avg_high      (avg_high),
        .avg_low       (avg_low),
        .window        (window),
        .clear         (clear),
        .relock_start  (relock_start),
        .lock          (locked),
        .lol           (lol),
        .lol_event     (lol_event),
        .excursion     (excursion),
        .relock_count  (relock_count),
        .relock_busy   (relock_busy),
        .relock_done   (relock_done),
        .delay_step    (relock_step),
        .threshold     (monitor_threshold),
        .recentre_up   (recentre_up),
        .recentre_down (recentre_down)
    );

    // OUTPUTS
    assign lock          = locked && lock_claim;
    assign fine_range    = trim_busy ? trim_range : fine_ranges[band];

    always_comb begin
        if (relock_step || (trim_step && !trim_single))
            delay_code = DELAY_NOMINAL + 4'd2;
        else if (trim_step)
            delay_code = DELAY_NOMINAL + 4'd1;
        else
            delay_code = DELAY_NOMINAL;
    end

    assign mon_threshold = trim_busy ? trim_threshold : monitor_threshold;

endmodule
