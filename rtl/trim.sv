// Per-band choice of the fine range and trim of the gain table, both from repeated delay-code steps.
module trim #(
    parameter int MAJORITY_UNIT   = 64,   // votes a threshold decision per unit of majority
    parameter int HALF            = 8,    // cycles between the up and the down step
    parameter int SETTLE_MARGIN   = 24,   // 48 mV beyond t0 just before a step counts as unsettled
    parameter int BLOCK           = 32,   // periods a check of the settling
    parameter int SETTLE          = 512   // cycles for vavg after a change of code or range
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,            // low returns to idle at once
    input  logic       start,
    input  logic [3:0] majority,          // 1 to 8 units, up and down steps alike
    input  logic [4:0] divide_n,          // channel under trim, for the range limits
    input  logic       mon_high,
    input  logic       mon_low,           // only to spot a code that runs the loop away
    input  logic [4:0] reset_acquisition, // entries of the band under trim
    input  logic [4:0] reset_tracking,
    output logic       busy,
    output logic       done,              // one cycle
    output logic       fail,              // with done, no code in the tracking range
    output logic       low_alpha,         // with done, alpha below 0.85 even at x1
    output logic [1:0] fine_range,        // range under measurement, then the one kept
    output logic       delay_step,
    output logic       single_step,       // the step is one code, not two
    output logic [4:0] code,              // frozen gain code
    output logic [6:0] threshold,         // signed, to mon_threshold
    output logic       write_enable,
    output logic       write_tracking,
    output logic [4:0] write_code
);

    // SUCCESSIVE APPROXIMATION
    // Thresholds are offset binary (0 to 127 for -64 to +63 codes) while searching. The sample at
    // lock is found first, then three samples after the step are found together from the same
    // steps.
    typedef enum logic [2:0] {
        IDLE,
        OFFSET,
        STEPPING,
        EVALUATE,
        WRITE_TRACKING,
        WRITE_ACQUISITION,
        RANGE_CHOICE,
        SETTLING
    } state_t;

    state_t     state;
    logic [6:0] offset_result, first_result, second_result, third_result;
    logic [2:0] bit_index;
    logic [9:0] step_count;                 // steps or samples in this decision
    logic [9:0] offset_votes, first_votes, second_votes, third_votes;
    logic [4:0] phase;

    logic [9:0] half_steps;
    logic       ranging;                    // measuring alpha at code 0 before the trim

    assign half_steps = 10'(majority) * 10'(MAJORITY_UNIT / 2);

    logic [6:0] bit_mask;
    logic [6:0] offset_trial, first_trial, second_trial, third_trial;

    assign bit_mask     = 7'd1 << bit_index;
    assign offset_trial = offset_result | bit_mask;
    assign first_trial  = first_result | bit_mask;
    assign second_trial = second_result | bit_mask;
    assign third_trial  = third_result | bit_mask;

    // The first sample after the up step is seen at phase 0 and after the down step at HALF.
    // A down step is read against 2 t0 - T with its vote inverted, so it decides the same
    // threshold T as an up step and both halves of the period count.
    logic       down_half;
    logic [4:0] half_phase;

    assign down_half  = (phase >= 5'(HALF));
    assign half_phase = down_half ? phase - 5'(HALF) : phase;

    // EARLY DECISIONS
    // A decision ends as soon as either side holds a majority of all its votes, because the
    // remaining votes could no longer change it. Thresholds far from the sample then take about
    // half the steps, and the result is the one the full count would give.
    logic [9:0] offset_seen, offset_total, period_seen;
    logic       offset_decided, first_decided, second_decided, third_decided;

    function automatic logic decided(input logic [9:0] votes, input logic [9:0] seen);
        decided = (votes > half_steps) || (seen - votes >= half_steps);
    endfunction

    assign offset_seen    = step_count + 10'd1;
    assign offset_total   = offset_votes + 10'(mon_high);
    assign offset_decided = decided(offset_total, offset_seen);
    assign period_seen    = 10'd2 * (step_count + 10'd1);
    assign first_decided  = decided(first_votes, period_seen);
    assign second_decided = decided(second_votes, period_seen);
    assign third_decided  = decided(third_votes, period_seen);

    function automatic logic [6:0] mirrored(input logic [6:0] trial, input logic [6:0] offset);
        logic signed [8:0] value;
        value = 9'sd2 * $signed({2'b00, offset}) - $signed({2'b00, trial});
        if (value < 0)
            mirrored = 7'd0;
        else if (value > 9'sd127)
            mirrored = 7'd127;
        else
            mirrored = value[6:0];
    endfunction

    // UNSTABLE CODES
    // A code whose pole lies outside the unit circle would run the loop away for the whole
    // measurement. The sample just before each step is checked against +-(|t0| + 48 mV), and a
    // code that leaves it unsettled at more than half of the checks of a block of periods is
    // abandoned and counted as a pole too high. Noise alone trips a check at about 2% of them.
    logic       settle_phase;
    logic       unsettled;
    logic       unstable;
    logic [6:0] unsettled_count;
    logic [4:0] block_period;
    logic [6:0] settle_threshold;
    logic [6:0] offset_magnitude;
    logic [7:0] settle_sum;

    assign settle_phase     = (half_phase == 5'(HALF - 1));
    assign offset_magnitude = offset_result[6] ? offset_result - 7'd64 : 7'd64 - offset_result;
    assign settle_sum       = 8'd64 + 8'(offset_magnitude) + 8'(SETTLE_MARGIN);
    assign settle_threshold = settle_sum > 8'd127 ? 7'd127 : settle_sum[6:0];
    assign unsettled        = (state == STEPPING) && settle_phase && (mon_high || mon_low);

    // The range measurement decides the first three samples after the step, the trim the second to
    // the fourth.
    logic [6:0] step_threshold;
    logic [4:0] first_phase, second_phase, third_phase;

    assign first_phase  = ranging ? 5'd0 : 5'd1;
    assign second_phase = first_phase + 5'd1;
    assign third_phase  = first_phase + 5'd2;

    always_comb begin
        if (settle_phase)
            step_threshold = settle_threshold;
        else if (half_phase == first_phase)
            step_threshold = down_half ? mirrored(first_trial, offset_result) : first_trial;
        else if (half_phase == third_phase)
            step_threshold = down_half ? mirrored(third_trial, offset_result) : third_trial;
        else
            step_threshold = down_half ? mirrored(second_trial, offset_result) : second_trial;

        if (state == OFFSET)
            threshold = offset_trial ^ 7'h40;
        else
            threshold = step_threshold ^ 7'h40;
    end

    logic vote;

    assign vote       = down_half ? !mon_high : mon_high;
    assign delay_step  = (state == STEPPING) && !down_half;
    assign single_step = ranging;

    // SEARCH STATE
    typedef enum logic [1:0] {
        LOW,      // z below the accepted range
        INSIDE,
        HIGH
    } class_t;

    logic       tracking_end;               // 1 while trimming the tracking end
    logic       tried_middle;
    logic       have_previous;
    class_t     previous_class;
    logic [4:0] previous_code;
    logic signed [7:0] previous_first, previous_second;
    logic [4:0] tracking_found;

    // MEASURED SAMPLES
    // A second sample railed at the top of the threshold range is replaced by the third and fourth.
    logic       railed;
    logic signed [7:0] first_sample, second_sample;
    logic signed [13:0] scaled_second, limit_low, limit_high;
    class_t     measured_class;
    logic       valid;
    logic       negative;                   // the pole is below zero
    logic       small_first;
    logic       previous_negative;

    assign railed        = (first_result == 7'd127);
    assign first_sample  = $signed({1'b0, railed ? second_result : first_result}) - $signed({1'b0, offset_result});
    assign second_sample = $signed({1'b0, railed ? third_result : second_result}) - $signed({1'b0, offset_result});
    assign scaled_second = 14'sd20 * second_sample;
    assign limit_low     = 14'sd11 * first_sample;
    assign limit_high    = 14'sd14 * first_sample;
    assign valid         = (first_sample > 8'sd2);
    assign negative      = (first_sample < 0) != (second_sample < 0);
    assign small_first   = (first_sample >= -8'sd1) && (first_sample <= 8'sd1);

    class_t class_now;

    always_comb begin
        if (unstable)
            class_now = HIGH;
        else
            class_now = measured_class;
    end

    always_comb begin
        if (scaled_second < limit_low)
            measured_class = LOW;
        else if (scaled_second > limit_high)
            measured_class = HIGH;
        else
            measured_class = INSIDE;
    end

    // |z| of this code below that of the previous one, cross-multiplied
    logic signed [15:0] second_wide, first_wide, previous_second_wide, previous_first_wide;
    logic signed [15:0] magnitude_now, magnitude_previous;
    logic               nearer_now;

    assign second_wide          = 16'(second_sample);
    assign first_wide           = 16'(first_sample);
    assign previous_second_wide = 16'(previous_second);
    assign previous_first_wide  = 16'(previous_first);
    assign magnitude_now        = (second_wide < 0 ? -second_wide : second_wide)
                                  * (previous_first_wide < 0 ? -previous_first_wide : previous_first_wide);
    assign magnitude_previous   = (previous_second_wide < 0 ? -previous_second_wide : previous_second_wide)
                                  * (first_wide < 0 ? -first_wide : first_wide);
    assign nearer_now           = magnitude_now <= magnitude_previous;

    // NEAREST THE TARGET
    // From a code inside the range the trim steps one code at a time towards z = 0.62 until a code
    // reads on the far side of it, and keeps the nearer of the last two. A reading lies 0.02 to 0.035
    // below the linear law and spreads by about 0.025, so a code read just inside 0.55 can lie below
    // it, and the climb keeps the code near the middle of the range. Distances are |100 s3 - 62 s2|,
    // cross-multiplied by s2.
    logic       refining;
    logic [4:0] found_code;
    logic signed [7:0] found_first, found_second;
    logic       below_target;
    logic [5:0] neighbour;
    logic signed [17:0] distance_now, distance_found;
    logic signed [27:0] weighted_now, weighted_found;
    logic       nearer_target;

    assign distance_now   = 18'sd100 * second_sample - 18'sd62 * first_sample;
    assign distance_found = 18'sd100 * found_second - 18'sd62 * found_first;
    assign below_target   = distance_now < 0;
    assign neighbour      = below_target ? 6'(code) + 6'd1 : 6'(code) - 6'd1;
    assign weighted_now   = 28'(distance_now < 0 ? -distance_now : distance_now) * 28'(found_first);
    assign weighted_found = 28'(distance_found < 0 ? -distance_found : distance_found) * 28'(first_sample);
    assign nearer_target  = weighted_now < weighted_found;

    // A neighbour read outside the range on the far side of the code found contradicts it, since
    // |z| rises with the code. The code found was then a noisy reading near a bound, and the walk
    // goes on from the neighbour, once a band.
    logic climbing;
    logic inside_now;
    logic accepted;
    logic climb_on;
    logic contradicted;
    logic resume;
    logic resumed;

    assign climbing     = code > found_code;
    assign inside_now   = valid && !unstable && class_now == INSIDE;
    assign accepted     = inside_now && nearer_target;
    assign climb_on     = inside_now && (below_target == climbing) && (climbing ? code != 5'd31 : code != 5'd0);
    assign contradicted = climbing ? (valid && !unstable && class_now == LOW) : ((valid || unstable) && class_now == HIGH);
    assign resume       = tracking_end && refining && contradicted && !resumed && !tried_middle;

    // RANGE CHOICE
    // Each range is measured in turn from x0.35 up, at code 0, as (1 - r1) + (r1^2 - r2) with
    // rk = ek / e0, tested as the sign of 128 (e0^2 - e0 (e1 + e2) + e1^2) - limit e0^2. The walk
    // stops at the first range above 1.4, which falls back to the range below, or at a range whose
    // alpha times sqrt 2 exceeds 1.5, which is kept. One adder forms the products bit by bit, about
    // 80 cycles a range.
    //
    // The form is exact on the second close, but the monitor sees the first, where the late share
    // s1 = 1/N of the split update makes it read alpha - alpha^2 (1 - s) s1 + (1 + alpha (1 - s)) / 94
    // with s = s1 + 0.015. The last term is vavg following the steps. Each limit is therefore that
    // reading of its alpha at the channel's N, in steps of 1/128 and rounded down. Without this
    // the reading is up to 11% low at N = 10.
    localparam logic [2:0] FLOOR = 3'd0;   // 0.85, a band still below it at x1 is flagged
    localparam logic [2:0] TRY   = 3'd1;   // 1.5 / sqrt 2, the next range may reach 1.5
    localparam logic [2:0] KEEP  = 3'd2;   // 1.4

    function automatic logic [8:0] limit(input logic [4:0] n, input logic [2:0] kind);
        logic [8:0] floor_limit, try_limit, keep_limit;
        case (n)
            5'd10:   {floor_limit, try_limit, keep_limit} = {9'd103, 9'd125, 9'd160};
            5'd11:   {floor_limit, try_limit, keep_limit} = {9'd103, 9'd126, 9'd161};
            5'd12:   {floor_limit, try_limit, keep_limit} = {9'd104, 9'd127, 9'd163};
            5'd13:   {floor_limit, try_limit, keep_limit} = {9'd104, 9'd128, 9'd164};
            5'd14:   {floor_limit, try_limit, keep_limit} = {9'd105, 9'd129, 9'd165};
            5'd15:   {floor_limit, try_limit, keep_limit} = {9'd105, 9'd129, 9'd166};
            5'd16:   {floor_limit, try_limit, keep_limit} = {9'd105, 9'd130, 9'd167};
            5'd17:   {floor_limit, try_limit, keep_limit} = {9'd106, 9'd130, 9'd168};
            5'd18:   {floor_limit, try_limit, keep_limit} = {9'd106, 9'd131, 9'd169};
            5'd19,
            5'd20:   {floor_limit, try_limit, keep_limit} = {9'd106, 9'd131, 9'd170};
            default: {floor_limit, try_limit, keep_limit} = {9'd103, 9'd125, 9'd160};  // N = 10, the lowest
        endcase
        case (kind)
            FLOOR:   limit = floor_limit;
            TRY:     limit = try_limit;
            default: limit = keep_limit;
        endcase
    endfunction

    localparam logic signed [7:0] RANGE_MIN_STEP = 8'sd8;  // 16 mV

    logic signed [7:0]  range_first, range_second, range_third;
    logic [2:0]         product_step;       // e0^2, e0 (e0 - e1 - e2), e1^2, then the three limits
    logic [3:0]         product_bit;        // 10 loads the next product
    logic signed [25:0] accumulator, addend, load_addend, sum;
    logic [9:0]         multiplier_bits, load_bits;
    logic [13:0]        square;
    logic [2:0]         below;              // alpha at or below each limit, lowest first
    logic               negate;
    logic               range_valid;
    logic               range_fits;         // at or below 1.4
    logic               range_climbs;       // the next range is measured
    logic [1:0]         range_kept;
    logic               alpha_low;
    logic               stepped_down;       // the range has already stepped down once

    assign range_first  = $signed({1'b0, first_result}) - $signed({1'b0, offset_result});
    assign range_second = $signed({1'b0, second_result}) - $signed({1'b0, offset_result});
    assign range_third  = $signed({1'b0, third_result}) - $signed({1'b0, offset_result});

    always_comb begin
        case (product_step)
            3'd0: begin
                load_addend = 26'(range_first);
                load_bits   = 10'(range_first);
            end
            3'd1: begin
                load_addend = 26'(range_first) <<< 7;
                load_bits   = 10'(range_first) - 10'(range_second) - 10'(range_third);
            end
            3'd2: begin
                load_addend = 26'(range_second) <<< 7;
                load_bits   = 10'(range_second);
            end
            3'd3: begin
                load_addend = 26'(square);
                load_bits   = 10'(limit(divide_n, FLOOR));
            end
            3'd4: begin
                load_addend = 26'(square);
                load_bits   = 10'(limit(divide_n, TRY)) - 10'(limit(divide_n, FLOOR));
            end
            default: begin
                load_addend = 26'(square);
                load_bits   = 10'(limit(divide_n, KEEP)) - 10'(limit(divide_n, TRY));
            end
        endcase
    end

    // The top multiplier bit has negative weight, and the limits are subtracted
    assign negate = (product_step >= 3'd3) != (product_bit == 4'd9);
    assign sum    = accumulator + ((addend ^ {26{negate}}) & {26{multiplier_bits[0]}}) + 26'(negate && multiplier_bits[0]);

    // A first sample railed at the top of the threshold range would read alpha wrong, so such a
    // reading counts as above 1.4 and the band keeps the range below, or x0.35.
    assign range_valid  = (range_first >= RANGE_MIN_STEP) && (first_result != 7'd127) && !unstable;
    assign range_fits   = range_valid && below[KEEP];
    assign range_climbs = range_fits && below[TRY] && (fine_range != 2'd3);
    assign range_kept   = (range_fits || fine_range == 2'd0) ? fine_range : fine_range - 2'd1;
    assign alpha_low    = range_fits && (fine_range == 2'd3) && below[FLOOR];

    // START CODES
    // A trim starts from the codes that the last successful trim found, since the next band of a
    // calibration is an adjacent one with a similar alpha. Before any success it starts from the
    // band's entries.
    logic       hint_valid;
    logic [4:0] hint_tracking, hint_acquisition;
    logic [4:0] start_acquisition;

    assign start_acquisition = hint_valid ? hint_acquisition : reset_acquisition;

    // STEP HELPERS
    function automatic logic [5:0] moved(input logic [4:0] base, input logic up, input logic [1:0] size);
        moved = up ? 6'(base) + 6'(size) : 6'(base) - 6'(size);
    endfunction

    logic [5:0] next_code;
    logic       up_direction;

    // Tracking end: a low pole needs more gain, so a higher code. Acquisition end: a positive
    // pole needs a lower code.
    assign up_direction = tracking_end ? (class_now == LOW) : negative;
    assign next_code    = moved(code, up_direction, 2'd2);

    // A two-code step from 30 or 1 would pass the end of the table, so it stops on the end code
    // instead, and a band is failed only after code 31 or 0 has been measured.
    logic [4:0] end_code;
    logic [4:0] middle_code;
    logic       neighbours;

    assign end_code    = up_direction ? 5'd31 : 5'd0;
    assign middle_code = 5'((6'(code) + 6'(previous_code)) >> 1);
    assign neighbours  = (middle_code == code) || (middle_code == previous_code);

    // CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            offset_result  <= '0;
            first_result   <= '0;
            second_result  <= '0;
            third_result   <= '0;
            bit_index      <= '0;
            step_count     <= '0;
            offset_votes   <= '0;
            first_votes    <= '0;
            second_votes   <= '0;
            third_votes    <= '0;
            phase          <= '0;
            unstable       <= 1'b0;
            unsettled_count <= '0;
            block_period   <= '0;
            tracking_end   <= 1'b1;
            tried_middle   <= 1'b0;
            have_previous  <= 1'b0;
            previous_class <= INSIDE;
            previous_code  <= '0;
            previous_first <= '0;
            previous_second <= '0;
            previous_negative <= 1'b0;
            tracking_found <= '0;
            refining       <= 1'b0;
            resumed        <= 1'b0;
            found_code     <= '0;
            found_first    <= '0;
            found_second   <= '0;
            hint_valid     <= 1'b0;
            hint_tracking  <= '0;
            hint_acquisition <= '0;
            code           <= '0;
            ranging        <= 1'b0;
            fine_range     <= '0;
            low_alpha      <= 1'b0;
            stepped_down   <= 1'b0;
            product_step   <= '0;
            product_bit    <= 4'd10;
            accumulator    <= '0;
            addend         <= '0;
            multiplier_bits <= '0;
            square         <= '0;
            below          <= '0;
            done           <= 1'b0;
            fail           <= 1'b0;
            write_enable   <= 1'b0;
            write_tracking <= 1'b0;
            write_code     <= '0;
        end else begin
            done         <= 1'b0;
            write_enable <= 1'b0;

            if (!enable) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE:
                        if (start) begin
                            code          <= '0;
                            ranging       <= 1'b1;
                            fine_range    <= '0;
                            low_alpha     <= 1'b0;
                            stepped_down  <= 1'b0;
                            tracking_end  <= 1'b1;
                            tried_middle  <= 1'b0;
                            have_previous <= 1'b0;
                            refining      <= 1'b0;
                            resumed       <= 1'b0;
                            fail          <= 1'b0;
                            unstable      <= 1'b0;
                            offset_result <= '0;
                            bit_index     <= 3'd6;
                            step_count    <= '0;
                            offset_votes  <= '0;
                            state         <= SETTLING;
                        end

                    // t0 moves with the code and the range, and vavg follows it over about 100
                    // cycles, so t0 is measured only after five time constants.
                    SETTLING:
                        if (step_count == 10'(SETTLE - 1)) begin
                            step_count <= '0;
                            state      <= OFFSET;
                        end else begin
                            step_count <= step_count + 10'd1;
                        end

                    // Threshold at lock, one sample a cycle with no step
                    OFFSET: begin
                        if (mon_high) offset_votes <= offset_votes + 10'd1;
                        if (offset_decided) begin
                            if (offset_total > half_steps)
                                offset_result <= offset_trial;
                            offset_votes <= '0;
                            step_count   <= '0;
                            if (bit_index == 0) begin
                                first_result  <= '0;
                                second_result <= '0;
                                third_result  <= '0;
                                first_votes   <= '0;
                                second_votes  <= '0;
                                third_votes   <= '0;
                                bit_index     <= 3'd6;
                                phase         <= '0;
                                unsettled_count <= '0;
                                block_period  <= '0;
                                state         <= STEPPING;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                            end
                        end else begin
                            step_count <= step_count + 10'd1;
                        end
                    end

                    // Repeated steps, the three samples decided from the same steps
                    STEPPING: begin
                        if (half_phase == first_phase && vote)  first_votes  <= first_votes + 10'd1;
                        if (half_phase == second_phase && vote) second_votes <= second_votes + 10'd1;
                        if (half_phase == third_phase && vote)  third_votes  <= third_votes + 10'd1;
                        if (phase == 5'(2 * HALF - 1))
                            block_period <= (block_period == 5'(BLOCK - 1)) ? 5'd0 : block_period + 5'd1;

                        if (phase == 5'(2 * HALF - 1) && block_period == 5'(BLOCK - 1))
                            unsettled_count <= '0;
                        else if (unsettled)
                            unsettled_count <= unsettled_count + 7'd1;

                        if (phase == 5'(2 * HALF - 1) && block_period == 5'(BLOCK - 1)
                            && unsettled_count + 7'(unsettled) > 7'(BLOCK)) begin
                            unstable     <= 1'b1;
                            step_count   <= '0;
                            product_step <= '0;
                            product_bit  <= 4'd10;
                            accumulator  <= '0;
                            if (ranging)
                                state <= RANGE_CHOICE;
                            else
                                state <= EVALUATE;
                        end else if (phase == 5'(2 * HALF - 1)) begin
                            phase <= '0;
                            if (first_decided && second_decided && third_decided) begin
                                if (first_votes > half_steps)  first_result  <= first_trial;
                                if (second_votes > half_steps) second_result <= second_trial;
                                if (third_votes > half_steps)  third_result  <= third_trial;
                                first_votes  <= '0;
                                second_votes <= '0;
                                third_votes  <= '0;
                                step_count   <= '0;
                                product_step <= '0;
                                product_bit  <= 4'd10;
                                accumulator  <= '0;
                                if (bit_index != 0)
                                    bit_index <= bit_index - 3'd1;
                                else if (ranging)
                                    state <= RANGE_CHOICE;
                                else
                                    state <= EVALUATE;
                            end else begin
                                step_count <= step_count + 10'd1;
                            end
                        end else begin
                            phase <= phase + 5'd1;
                        end
                    end

                    EVALUATE: begin
                        first_votes   <= '0;
                        second_votes  <= '0;
                        third_votes   <= '0;
                        first_result  <= '0;
                        second_result <= '0;
                        third_result  <= '0;
                        bit_index     <= 3'd6;
                        phase         <= '0;

                        unsettled_count <= '0;
                        block_period    <= '0;
                        unstable        <= 1'b0;

                        if (tracking_end && refining && climb_on) begin
                            found_code   <= code;
                            found_first  <= first_sample;
                            found_second <= second_sample;
                            code         <= climbing ? code + 5'd1 : code - 5'd1;
                            state        <= STEPPING;
                        end else if (tracking_end && refining && !resume) begin
                            tracking_found <= accepted ? code : found_code;
                            refining       <= 1'b0;
                            tracking_end   <= 1'b0;
                            have_previous  <= 1'b0;
                            code           <= start_acquisition;
                            state          <= STEPPING;
                        end else if (tracking_end) begin
                            if (resume) begin
                                refining <= 1'b0;
                                resumed  <= 1'b1;
                            end
                            if (!valid && !unstable) begin
                                fail  <= 1'b1;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else if (class_now == INSIDE && !neighbour[5]) begin
                                found_code   <= code;
                                found_first  <= first_sample;
                                found_second <= second_sample;
                                refining     <= 1'b1;
                                code         <= neighbour[4:0];
                                state        <= STEPPING;
                            end else if (class_now == INSIDE) begin
                                tracking_found <= code;
                                tracking_end   <= 1'b0;
                                have_previous  <= 1'b0;
                                code           <= start_acquisition;
                                state          <= STEPPING;
                            end else if (have_previous && previous_class != class_now && !resume) begin
                                // Stepped across the range: try the code between once, if there is one
                                if (tried_middle || neighbours) begin
                                    fail  <= 1'b1;
                                    done  <= 1'b1;
                                    state <= IDLE;
                                end else begin
                                    tried_middle <= 1'b1;
                                    code         <= middle_code;
                                    state        <= STEPPING;
                                end
                            end else if (!tried_middle && next_code[5] && code == end_code && up_direction
                                         && fine_range != 2'd0 && !stepped_down) begin
                                // Top code short of the range: one range lower, then the trim again
                                fine_range    <= fine_range - 2'd1;
                                stepped_down  <= 1'b1;
                                code          <= hint_valid ? hint_tracking : reset_tracking;
                                have_previous <= 1'b0;
                                offset_result <= '0;
                                bit_index     <= 3'd6;
                                step_count    <= '0;
                                offset_votes  <= '0;
                                state         <= SETTLING;
                            end else if (tried_middle || (next_code[5] && code == end_code)) begin
                                fail  <= 1'b1;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                have_previous  <= 1'b1;
                                previous_class <= class_now;
                                previous_code  <= code;
                                code           <= next_code[5] ? end_code : next_code[4:0];
                                state          <= STEPPING;
                            end
                        end else begin
                            // Acquisition end: nearest code to z = 0
                            if (unstable) begin
                                code  <= have_previous ? previous_code : reset_acquisition;
                                state <= WRITE_TRACKING;
                            end else if (second_sample == 0 || small_first) begin
                                state <= WRITE_TRACKING;
                            end else if (have_previous && previous_negative != negative) begin
                                if (!nearer_now) code <= previous_code;
                                state <= WRITE_TRACKING;
                            end else if (next_code[5]) begin
                                state <= WRITE_TRACKING;
                            end else begin
                                have_previous     <= 1'b1;
                                previous_negative <= negative;
                                previous_code     <= code;
                                previous_first    <= first_sample;
                                previous_second   <= second_sample;
                                code              <= next_code[4:0];
                                state             <= STEPPING;
                            end
                        end
                    end

                    WRITE_TRACKING: begin
                        write_enable   <= 1'b1;
                        write_tracking <= 1'b1;
                        write_code     <= tracking_found;
                        state          <= WRITE_ACQUISITION;
                    end

                    WRITE_ACQUISITION: begin
                        write_enable     <= 1'b1;
                        write_tracking   <= 1'b0;
                        write_code       <= code;
                        hint_valid       <= 1'b1;
                        hint_tracking    <= tracking_found;
                        hint_acquisition <= code;
                        done             <= 1'b1;
                        state            <= IDLE;
                    end

                    // Products and limits in turn, then the next range or the trim, with a fresh offset
                    RANGE_CHOICE:
                        if (range_valid && product_bit == 4'd10 && product_step != 3'd6) begin
                            addend          <= load_addend;
                            multiplier_bits <= load_bits;
                            product_bit     <= '0;
                        end else if (range_valid && product_bit != 4'd10) begin
                            addend          <= addend <<< 1;
                            multiplier_bits <= multiplier_bits >> 1;
                            accumulator     <= sum;
                            product_bit     <= product_bit + 4'd1;
                            if (product_bit == 4'd9) begin
                                product_bit  <= 4'd10;
                                product_step <= product_step + 3'd1;
                                if (product_step == 3'd0) begin
                                    square      <= sum[13:0];
                                    accumulator <= '0;
                                end
                                if (product_step >= 3'd3)
                                    below[2'(product_step - 3'd3)] <= (sum <= 0);
                            end
                        end else begin
                            if (range_climbs) begin
                                fine_range <= fine_range + 2'd1;
                            end else begin
                                fine_range <= range_kept;
                                low_alpha  <= alpha_low;
                                ranging    <= 1'b0;
                                code       <= hint_valid ? hint_tracking : reset_tracking;
                            end
                            below           <= '0;
                            unstable        <= 1'b0;
                            unsettled_count <= '0;
                            block_period    <= '0;
                            phase           <= '0;
                            offset_result   <= '0;
                            bit_index       <= 3'd6;
                            step_count      <= '0;
                            offset_votes    <= '0;
                            state           <= SETTLING;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign busy = (state != IDLE);

endmodule
