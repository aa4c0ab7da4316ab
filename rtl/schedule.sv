// Per-band gain table and the schedule that applies its acquisition and tracking codes.
module schedule #(
    // Codes 16 to 20 keep |z| below 0.9 for alpha from 0.5 to 3.3 at tt, ss and ff, where code 15
    // reaches 0.90 at tt. Code 16 gives acquisition the most gain.
    // The tracking entry is odd because trim walks it two codes at a time and gives up past 31,
    // and the slowest bands at tt come into range only at codes 29 to 31.
    parameter logic [4:0] RESET_ACQUISITION = 5'd16,
    parameter logic [4:0] RESET_TRACKING    = 5'd17
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       high,              // sample above the window
    input  logic       low,               // sample below the window
    input  logic [3:0] band,
    input  logic       freeze,            // hold gain_code at frozen_code
    input  logic [4:0] frozen_code,
    input  logic       write_enable,
    input  logic [3:0] write_band,
    input  logic       write_tracking,    // 1 tracking end, 0 acquisition end
    input  logic [4:0] write_code,
    input  logic [3:0] read_band,
    input  logic       read_tracking,
    output logic [4:0] read_code,
    output logic [4:0] acquisition_code,  // entries of the band in use
    output logic [4:0] tracking_code,
    output logic [4:0] gain_code
);

    // TABLE
    logic [4:0] acquisition_table [16];
    logic [4:0] tracking_table [16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 16; i++) begin
                acquisition_table[i] <= RESET_ACQUISITION;
                tracking_table[i]    <= RESET_TRACKING;
            end
        end else if (write_enable) begin
            if (write_tracking)
                tracking_table[write_band] <= write_code;
            else
                acquisition_table[write_band] <= write_code;
        end
    end

    assign acquisition_code = acquisition_table[band];
    assign tracking_code    = tracking_table[band];
    assign read_code        = read_tracking ? tracking_table[read_band] : acquisition_table[read_band];

    // STATES
    typedef enum logic [1:0] {
        SETTLED,
        ACQUIRE,
        RAMP_THIRD,
        RAMP_TWO_THIRDS
    } phase_t;

    phase_t     phase, phase_next;
    logic [4:0] held_code, held_next;

    // RAMP STEPS
    // Division truncates toward zero, so each intermediate code stays on the acquisition side
    // of the exact fraction (5 to 14 gives 8, 11, 14).
    logic signed [6:0] difference;
    logic signed [6:0] third, two_thirds;

    assign difference = $signed({2'b00, tracking_code}) - $signed({2'b00, acquisition_code});
    assign third      = difference / 7'sd3;
    assign two_thirds = (difference * 7'sd2) / 7'sd3;

    // NEXT STATE
    // The comparators decide after sampler 1 holds, early in the reference cycle, and hold
    // their outputs until the next strobe, so they are sampled here without a synchroniser.
    always_comb begin
        if (!enable || freeze)
            phase_next = SETTLED;
        else if (high || low)
            phase_next = ACQUIRE;
        else
            case (phase)
                ACQUIRE:    phase_next = RAMP_THIRD;
                RAMP_THIRD: phase_next = RAMP_TWO_THIRDS;
                default:    phase_next = SETTLED;
            endcase

        case (phase_next)
            RAMP_THIRD:      held_next = 5'(7'(acquisition_code) + third);
            RAMP_TWO_THIRDS: held_next = 5'(7'(acquisition_code) + two_thirds);
            default:         held_next = acquisition_code;
        endcase
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= SETTLED;
            held_code <= 5'd0;
        end else begin
            phase     <= phase_next;
            held_code <= held_next;
        end
    end

    // OUTPUT
    always_comb begin
        if (freeze)
            gain_code = frozen_code;
        else if (!enable || phase == SETTLED)
            gain_code = tracking_code;
        else
            gain_code = held_code;
    end

endmodule
