// Gain schedule that applies the acquisition code outside the window and ramps back to the tracking code over three cycles.
module schedule (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       high,              // sample above the window
    input  logic       low,               // sample below the window
    input  logic [4:0] acquisition_code,
    input  logic [4:0] tracking_code,
    output logic [4:0] gain_code
);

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
        if (!enable)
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
    assign gain_code = (!enable || phase == SETTLED) ? tracking_code : held_code;

endmodule
