// Phase-error monitor: lock, loss of lock, largest excursion, relock test and re-centring.
module monitor #(
    parameter int LOCK_SAMPLES   = 8,    // inside samples to declare lock
    parameter int LOSS_SAMPLES   = 8,    // outside samples to declare loss of lock
    parameter int RECENTRE_WAIT  = 256,  // cycles of vavg beyond vmid +- 50 mV before a pulse
    parameter int RELOCK_HOLD    = 32,   // cycles between the steps of a relock test
    parameter int RELOCK_LIMIT   = 255
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,           // loop closed and sampling
    input  logic       armed,            // loss of lock and re-centring allowed
    input  logic       mon_high,
    input  logic       mon_low,
    input  logic       avg_high,
    input  logic       avg_low,
    input  logic [6:0] window,           // loss-of-lock window, 2 mV a code
    input  logic       clear,            // clears lol and the excursion
    input  logic       relock_start,
    output logic       lock,
    output logic       lol,
    output logic       lol_event,        // one cycle when lol is set
    output logic [6:0] excursion,        // largest excursion, 2 mV a code
    output logic [7:0] relock_count,
    output logic       relock_busy,
    output logic       relock_done,
    output logic       delay_step,       // raise the delay code by two
    output logic [6:0] threshold,        // signed, to mon_threshold
    output logic       recentre_up,
    output logic       recentre_down
);

    // SAMPLE SLOTS
    // One cycle in four raises the threshold just above the recorded excursion to ratchet it.
    // The other three test the window, and loss of lock counts only those. The ratchet cycles
    // follow a 7-bit LFSR rather than a counter, so that a disturbance repeating at a multiple
    // of four cycles cannot always miss them.
    logic [6:0] slot;
    logic       ratchet_slot;
    logic       outside;

    assign ratchet_slot = (slot[1:0] == 2'd3) && !relock_busy;
    assign outside      = mon_high || mon_low;

    always_comb begin
        if (ratchet_slot)
            threshold = (excursion >= window) ? ((excursion == 7'd63) ? 7'd63 : excursion + 7'd1)
                                              : window;
        else
            threshold = window;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            slot <= 7'h01;
        else
            slot <= {slot[5:0], slot[6] ^ slot[5]};
    end

    // LOCK AND LOSS OF LOCK
    logic [3:0] inside_run, outside_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inside_run  <= '0;
            outside_run <= '0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            lol_event   <= 1'b0;
        end else begin
            lol_event <= 1'b0;
            if (clear) lol <= 1'b0;

            if (!active) begin
                inside_run  <= '0;
                outside_run <= '0;
                lock        <= 1'b0;
            end else if (!ratchet_slot && !relock_busy) begin
                if (outside) begin
                    inside_run <= '0;
                    if (outside_run != 4'(LOSS_SAMPLES)) outside_run <= outside_run + 4'd1;
                    if (armed && lock && outside_run == 4'(LOSS_SAMPLES - 1)) begin
                        lock      <= 1'b0;
                        lol       <= 1'b1;
                        lol_event <= 1'b1;
                    end
                end else begin
                    outside_run <= '0;
                    if (inside_run != 4'(LOCK_SAMPLES)) inside_run <= inside_run + 4'd1;
                    if (inside_run == 4'(LOCK_SAMPLES - 1)) lock <= 1'b1;
                end
            end
        end
    end

    // LARGEST EXCURSION
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            excursion <= '0;
        else if (clear)
            excursion <= '0;
        else if (active && lock && ratchet_slot && outside)
            excursion <= (excursion >= window) ? threshold : window;
    end

    // RELOCK TEST
    typedef enum logic [1:0] {
        RELOCK_IDLE,
        RELOCK_COUNT,
        RELOCK_SETTLE,
        RELOCK_RETURN
    } relock_t;

    relock_t    relock_state;
    logic [5:0] relock_timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            relock_state <= RELOCK_IDLE;
            relock_timer <= '0;
            relock_count <= '0;
            relock_done  <= 1'b0;
            delay_step   <= 1'b0;
        end else begin
            relock_done <= 1'b0;

            if (!active) begin
                relock_state <= RELOCK_IDLE;
                delay_step   <= 1'b0;
            end else begin
                case (relock_state)
                    RELOCK_IDLE:
                        if (relock_start) begin
                            relock_count <= '0;
                            delay_step   <= 1'b1;
                            relock_state <= RELOCK_COUNT;
                        end

                    // The first sample seen here is the first after the step.
                    RELOCK_COUNT:
                        if (!outside) begin
                            relock_timer <= 6'(RELOCK_HOLD - 1);
                            relock_state <= RELOCK_SETTLE;
                        end else if (relock_count != 8'(RELOCK_LIMIT)) begin
                            relock_count <= relock_count + 8'd1;
                        end else begin
                            relock_timer <= 6'(RELOCK_HOLD - 1);
                            relock_state <= RELOCK_SETTLE;
                        end

                    RELOCK_SETTLE:
                        if (relock_timer == 0) begin
                            delay_step   <= 1'b0;
                            relock_timer <= 6'(RELOCK_HOLD - 1);
                            relock_state <= RELOCK_RETURN;
                        end else begin
                            relock_timer <= relock_timer - 6'd1;
                        end

                    RELOCK_RETURN:
                        if (relock_timer == 0) begin
                            relock_done  <= 1'b1;
                            relock_state <= RELOCK_IDLE;
                        end else begin
                            relock_timer <= relock_timer - 6'd1;
                        end

                    default: relock_state <= RELOCK_IDLE;
                endcase
            end
        end
    end

    assign relock_busy = (relock_state != RELOCK_IDLE);

    // RE-CENTRING
    // A high vavg means vfine holds the ring back from a coarse setting that runs fast,
    // so it lowers vint (recentre_down), and a low vavg raises it.
    logic [8:0] high_run, low_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run      <= '0;
            low_run       <= '0;
            recentre_up   <= 1'b0;
            recentre_down <= 1'b0;
        end else begin
            recentre_up   <= 1'b0;
            recentre_down <= 1'b0;

            if (!(active && armed && lock) || relock_busy) begin
                high_run <= '0;
                low_run  <= '0;
            end else begin
                if (!avg_high)
                    high_run <= '0;
                else if (high_run == 9'(RECENTRE_WAIT - 1)) begin
                    high_run      <= '0;
                    recentre_down <= 1'b1;
                end else
                    high_run <= high_run + 9'd1;

                if (!avg_low)
                    low_run <= '0;
                else if (low_run == 9'(RECENTRE_WAIT - 1)) begin
                    low_run     <= '0;
                    recentre_up <= 1'b1;
                end else
                    low_run <= low_run + 9'd1;
            end
        end
    end

endmodule
