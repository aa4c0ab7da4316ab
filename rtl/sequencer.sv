// Start-up sequencer: power-up, band search, helper, hand-over, lock, trim, EN and relock.
module sequencer #(
    parameter int BIAS_WAIT     = 32,   // cycles for the bias to settle
    parameter int HELPER_WAIT   = 150,  // 3 us of helper
    parameter int HANDOVER_WAIT = 30,   // fast averager at the acquisition code
    parameter int LOCK_WAIT     = 250,  // lock time-out after hand-over
    parameter int BASE_WAIT     = 64,   // settling after each base-trim step
    parameter int BASE_STEPS    = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,

    // commands and settings
    input  logic        start,
    input  logic        calibrate,
    input  logic        relock_test,
    input  logic [4:0]  channel,
    input  logic [4:0]  calibrate_first,
    input  logic [4:0]  calibrate_last,

    // loop state
    input  logic        vint_high,
    input  logic        vint_low,
    input  logic        avg_high,
    input  logic        avg_low,
    input  logic        locked,             // from the monitor
    input  logic        lol_event,

    // helpers
    output logic        search_start,
    input  logic        search_done,
    input  logic [3:0]  search_band,
    output logic        trim_start,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic        trim_low_alpha,
    input  logic [1:0]  trim_range,
    output logic        relock_start,
    input  logic        relock_done,

    // outputs
    output logic        ring_en,
    output logic        vint_preset,
    output logic        hold_preset,
    output logic        pump_en,
    output logic        sample_en,
    output logic        average_fast,
    output logic [3:0]  band,
    output logic [4:0]  divide_n,
    output logic        search_run,
    output logic        trim_run,
    output logic        monitor_active,
    output logic        monitor_armed,
    output logic        schedule_enable,
    output logic        hold_acquisition,   // hand-over at the acquisition code
    output logic        base_trim_up,
    output logic        base_trim_down,
    output logic        lock_claim,
    output logic        busy,
    output logic [15:0] trim_failed,
    output logic [15:0][1:0] fine_ranges,    // per band, x0.35 until trimmed
    output logic [15:0] low_alpha,
    output logic [3:0]  state_code
);

    // STATES
    typedef enum logic [3:0] {
        IDLE,
        PARKED,
        POWER_UP,
        SEARCH,
        HELPER,
        HANDOVER,
        ACQUIRE,
        BASE_TRIM,
        LOCKED,
        TRIM,
        RELOCK_TEST,
        CALIBRATE_NEXT
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic        started;            // a band and table exist to restart from
    logic        need_search;
    logic        need_base_trim;
    logic        calibrating;
    logic        adjacent;           // locking the slower neighbour for its trim
    logic [3:0]  channel_band;       // band found for this channel in calibration
    logic [15:0] trimmed;            // bands trimmed in this calibration
    logic [2:0]  base_steps;
    logic [4:0]  stored_n;           // channel of the stored band
    logic        railed;
    logic [5:0]  avg_high_votes, avg_low_votes;
    logic        high_majority, low_majority;
    logic        rail_retry;         // the helper runs on the neighbour of a band that railed
    logic        rail_move;
    logic [3:0]  rail_band;

    assign railed        = vint_high || vint_low;
    assign high_majority = (avg_high_votes > 6'(BASE_WAIT / 8));
    assign low_majority  = (avg_low_votes > 6'(BASE_WAIT / 8)) && !high_majority;

    // A channel within about 1% of a band's bottom leaves vint inside the rail window after the
    // helper, and a search would return the same band every time. A railed helper therefore runs
    // once more on the neighbour on the side of the rail, and searches only if that rails too.
    assign rail_move = vint_low ? (band != 4'd15) : (band != 4'd0);
    assign rail_band = vint_low ? band + 4'd1 : band - 4'd1;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            started        <= 1'b0;
            need_search    <= 1'b1;
            need_base_trim <= 1'b1;
            calibrating    <= 1'b0;
            adjacent       <= 1'b0;
            channel_band   <= '0;
            trimmed        <= '0;
            base_steps     <= '0;
            avg_high_votes <= '0;
            avg_low_votes  <= '0;
            rail_retry     <= 1'b0;
            stored_n       <= 5'd20;
            band           <= '0;
            divide_n       <= 5'd20;
            search_start   <= 1'b0;
            trim_start     <= 1'b0;
            relock_start   <= 1'b0;
            base_trim_up   <= 1'b0;
            base_trim_down <= 1'b0;
            trim_failed    <= '0;
            fine_ranges    <= '0;
            low_alpha      <= '0;
        end else begin
            search_start   <= 1'b0;
            trim_start     <= 1'b0;
            relock_start   <= 1'b0;
            base_trim_up   <= 1'b0;
            base_trim_down <= 1'b0;

            if (!en) begin
                if (state != IDLE) state <= PARKED;
                calibrating <= 1'b0;
            end else begin
                case (state)
                    IDLE:
                        if (start || calibrate) begin
                            calibrating    <= calibrate;
                            need_base_trim <= calibrate || need_base_trim;
                            need_search    <= 1'b1;
                            trimmed        <= '0;
                            divide_n       <= calibrate ? calibrate_first : channel;
                            timer          <= 9'(BIAS_WAIT - 1);
                            state          <= POWER_UP;
                        end

                    // EN high again: restart from the stored band unless N moved
                    PARKED: begin
                        rail_retry  <= 1'b0;
                        divide_n    <= channel;
                        need_search <= !started || (channel != stored_n);
                        timer       <= 9'(BIAS_WAIT - 1);
                        state       <= POWER_UP;
                    end

                    POWER_UP:
                        if (timer == 0) begin
                            if (need_search) begin
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end else begin
                                timer <= 9'(HELPER_WAIT - 1);
                                state <= HELPER;
                            end
                        end else begin
                            timer <= timer - 9'd1;
                        end

                    SEARCH:
                        if (search_done) begin
                            band         <= search_band;
                            channel_band <= search_band;
                            stored_n    <= divide_n;
                            need_search <= 1'b0;
                            timer       <= 9'(HELPER_WAIT - 1);
                            state       <= HELPER;
                        end

                    // A railed vint at the end of the helper means the band cannot reach the channel
                    HELPER:
                        if (timer == 0) begin
                            if (railed && adjacent) begin
                                state <= CALIBRATE_NEXT;
                            end else if (railed && !rail_retry && rail_move) begin
                                rail_retry   <= 1'b1;
                                band         <= rail_band;
                                channel_band <= rail_band;
                                timer        <= 9'(HELPER_WAIT - 1);
                            end else if (railed) begin
                                rail_retry   <= 1'b0;
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end else begin
                                rail_retry <= 1'b0;
                                timer <= 9'(HANDOVER_WAIT - 1);
                                state <= HANDOVER;
                            end
                        end else begin
                            timer <= timer - 9'd1;
                        end

                    HANDOVER:
                        if (timer == 0) begin
                            timer <= 9'(LOCK_WAIT - 1);
                            state <= ACQUIRE;
                        end else begin
                            timer <= timer - 9'd1;
                        end

                    ACQUIRE:
                        if (locked) begin
                            started <= 1'b1;
                            if (need_base_trim) begin
                                base_steps     <= '0;
                                avg_high_votes <= '0;
                                avg_low_votes  <= '0;
                                timer      <= 9'(BASE_WAIT - 1);
                                state      <= BASE_TRIM;
                            end else if (calibrating) begin
                                state <= CALIBRATE_NEXT;
                            end else begin
                                state <= LOCKED;
                            end
                        end else if (timer == 0 || railed) begin
                            if (adjacent) begin
                                state <= CALIBRATE_NEXT;
                            end else begin
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end
                        end else begin
                            timer <= timer - 9'd1;
                        end

                    // Step the base trim until vavg sits within 50 mV of vmid
                    // The averages ride on the loop noise near vmid +- 50 mV, so each step follows
                    // the second half of the wait rather than one sample. A quarter of it beyond
                    // the limit is enough, so that a vavg resting on the limit is moved off it.
                    BASE_TRIM:
                        if (timer == 0) begin
                            avg_high_votes <= '0;
                            avg_low_votes  <= '0;
                            if ((high_majority || low_majority) && base_steps != 3'(BASE_STEPS - 1)) begin
                                base_trim_up   <= high_majority;
                                base_trim_down <= low_majority;
                                base_steps     <= base_steps + 3'd1;
                                timer          <= 9'(BASE_WAIT - 1);
                            end else begin
                                // Hand over again, so that vavg restarts from the new trim and
                                // lock is found anew rather than carried across the steps
                                need_base_trim <= 1'b0;
                                timer          <= 9'(HANDOVER_WAIT - 1);
                                state          <= HANDOVER;
                            end
                        end else begin
                            if (timer < 9'(BASE_WAIT / 2)) begin
                                avg_high_votes <= avg_high_votes + 6'(avg_high);
                                avg_low_votes  <= avg_low_votes + 6'(avg_low);
                            end
                            timer <= timer - 9'd1;
                        end

                    // Trim the band in use, then its slower neighbour, which a search one count off
                    // or a temperature drift can pick, then go on to the next channel
                    CALIBRATE_NEXT:
                        if (!adjacent && !trimmed[band]) begin
                            trim_start   <= 1'b1;
                            state        <= TRIM;
                        end else if (adjacent && locked && !trimmed[band]) begin
                            trim_start <= 1'b1;
                            state      <= TRIM;
                        end else if (!adjacent && channel_band != 4'd15 && !trimmed[channel_band + 4'd1]) begin
                            adjacent <= 1'b1;
                            band     <= channel_band + 4'd1;
                            timer    <= 9'(HELPER_WAIT - 1);
                            state    <= HELPER;
                        end else if (divide_n < calibrate_last) begin
                            if (adjacent) trimmed[band] <= 1'b1;
                            adjacent     <= 1'b0;
                            divide_n     <= divide_n + 5'd1;
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end else begin
                            if (adjacent) trimmed[band] <= 1'b1;
                            adjacent     <= 1'b0;
                            calibrating  <= 1'b0;
                            divide_n     <= channel;
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end

                    TRIM:
                        if (trim_done) begin
                            trimmed[band]     <= 1'b1;
                            trim_failed[band] <= trim_fail || trim_low_alpha;
                            low_alpha[band]   <= trim_low_alpha;
                            fine_ranges[band] <= trim_range;
                            if (adjacent) begin
                                // back to the channel's own band before the next channel
                                band     <= channel_band;
                                adjacent <= 1'b0;
                            end
                            state <= CALIBRATE_NEXT;
                        end

                    LOCKED:
                        if (calibrate) begin
                            calibrating    <= 1'b1;
                            need_base_trim <= 1'b1;
                            trimmed        <= '0;
                            divide_n       <= calibrate_first;
                            search_start   <= 1'b1;
                            state          <= SEARCH;
                        end else if (channel != divide_n || railed) begin
                            divide_n     <= channel;
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end else if (lol_event) begin
                            timer <= 9'(HELPER_WAIT - 1);
                            state <= HELPER;
                        end else if (relock_test) begin
                            relock_start <= 1'b1;
                            state        <= RELOCK_TEST;
                        end

                    RELOCK_TEST:
                        if (relock_done) state <= LOCKED;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // OUTPUTS
    logic running, closed;

    assign running = (state != IDLE) && (state != PARKED);
    assign closed  = (state == ACQUIRE) || (state == BASE_TRIM) || (state == LOCKED)
                     || (state == RELOCK_TEST) || (state == CALIBRATE_NEXT);

    always_comb begin
        ring_en          = running;
        vint_preset      = (state == POWER_UP) || (state == SEARCH);
        hold_preset      = (state == POWER_UP) || (state == SEARCH) || (state == HELPER);
        pump_en          = (state == HELPER);
        sample_en        = closed || (state == HANDOVER) || (state == TRIM);
        average_fast     = (state == HANDOVER) || (state == BASE_TRIM);
        search_run       = (state == SEARCH);
        trim_run         = (state == TRIM);
        monitor_active   = closed;
        monitor_armed    = (state == LOCKED);
        schedule_enable  = closed;
        hold_acquisition = (state == HANDOVER);
        lock_claim       = ((state == LOCKED) || (state == RELOCK_TEST)) && !trim_failed[band];
        busy             = running && (state != LOCKED);
        state_code       = state;
    end

endmodule
