// Binary band search that counts divided cycles over reference windows.
module band_search #(
    parameter int WINDOW = 64,  // reference cycles a count
    parameter int SETTLE = 4    // two for the synchroniser, two for the ring
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       enable,            // low returns to idle at once
    input  logic       start,
    output logic       busy,
    output logic       done,              // one cycle, band holds the result
    output logic [3:0] band,
    output logic [9:0] last_count
);

    // DIVIDED-CLOCK COUNTER
    // The count runs free in the div_clk domain and crosses as Gray code, so a sample taken
    // during a change is either the old or the new value.
    logic [9:0] div_binary;
    logic [9:0] div_gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 10'd1;
            div_gray   <= (div_binary + 10'd1) ^ ((div_binary + 10'd1) >> 1);
        end
    end

    // SYNCHRONISER
    logic [9:0] gray_meta, gray_sync;
    logic [9:0] sync_binary;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        sync_binary[9] = gray_sync[9];
        for (int i = 8; i >= 0; i--)
            sync_binary[i] = sync_binary[i + 1] ^ gray_sync[i];
    end

    // SEARCH
    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } state_t;

    state_t     state;
    logic [3:0] result;
    logic [1:0] step;           // bit under test, 3 down to 0
    logic [6:0] timer;
    logic [9:0] window_start;
    logic [9:0] count;
    logic [3:0] step_weight;

    assign step_weight = 4'd1 << step;
    assign count       = sync_binary - window_start;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            result       <= '0;
            step         <= 2'd3;
            timer        <= '0;
            window_start <= '0;
            band         <= '0;
            done         <= 1'b0;
            last_count   <= '0;
        end else begin
            done <= 1'b0;

            if (!enable) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE:
                        if (start) begin
                            result <= '0;
                            step   <= 2'd3;
                            band   <= 4'd7;
                            timer  <= 7'(SETTLE - 1);
                            state  <= SETTLING;
                        end

                    SETTLING:
                        if (timer == 0) begin
                            window_start <= sync_binary;
                            timer        <= 7'(WINDOW - 1);
                            state        <= COUNTING;
                        end else begin
                            timer <= timer - 7'd1;
                        end

                    // The trial band is result + 2^step - 1. A count of WINDOW or more means its
                    // bottom is at or above the target, so the answer lies in the slower half.
                    COUNTING:
                        if (timer == 0) begin
                            last_count <= count;
                            if (count >= 10'(WINDOW)) begin
                                result <= result + step_weight;
                                if (step == 0) band <= result + step_weight;
                            end else if (step == 0) begin
                                band <= result;
                            end

                            if (step == 0) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                band  <= (count >= 10'(WINDOW) ? result + step_weight : result)
                                         + (step_weight >> 1) - 4'd1;
                                step  <= step - 2'd1;
                                timer <= 7'(SETTLE - 1);
                                state <= SETTLING;
                            end
                        end else begin
                            timer <= timer - 7'd1;
                        end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign busy = (state != IDLE);

endmodule
