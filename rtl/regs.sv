// Register block on the 8-bit parallel bus.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,

    // control and settings
    output logic        start,             // one-cycle commands
    output logic        calibrate,
    output logic        relock_test,
    output logic        clear,
    output logic [4:0]  channel,           // N
    output logic [6:0]  window,
    output logic [4:0]  calibrate_first,
    output logic [4:0]  calibrate_last,
    output logic [2:0]  base_trim,
    output logic [3:0]  majority,          // trim votes a decision, 64 a unit
    input  logic        base_trim_up,
    input  logic        base_trim_down,

    // table access
    output logic        table_write,
    output logic [3:0]  table_band,
    output logic        table_tracking,
    output logic [4:0]  table_data,
    input  logic [4:0]  table_read,

    // status
    input  logic        lock,
    input  logic        lol,
    input  logic        busy,
    input  logic [15:0] trim_failed,
    input  logic [15:0][1:0] fine_ranges,
    input  logic [15:0] low_alpha,
    input  logic [6:0]  excursion,
    input  logic [7:0]  relock_count,
    input  logic [3:0]  band,
    input  logic [3:0]  state
);

    // ADDRESSES
    localparam logic [3:0] ADDRESS_N         = 4'h0;
    localparam logic [3:0] ADDRESS_CONTROL   = 4'h1;
    localparam logic [3:0] ADDRESS_STATUS    = 4'h2;
    localparam logic [3:0] ADDRESS_WINDOW    = 4'h3;
    localparam logic [3:0] ADDRESS_EXCURSION = 4'h4;
    localparam logic [3:0] ADDRESS_RELOCK    = 4'h5;
    localparam logic [3:0] ADDRESS_BAND      = 4'h6;
    localparam logic [3:0] ADDRESS_INDEX     = 4'h7;
    localparam logic [3:0] ADDRESS_TABLE     = 4'h8;
    localparam logic [3:0] ADDRESS_BASE_TRIM = 4'h9;
    localparam logic [3:0] ADDRESS_FAIL_LOW  = 4'hA;
    localparam logic [3:0] ADDRESS_FAIL_HIGH = 4'hB;
    localparam logic [3:0] ADDRESS_CAL_FIRST = 4'hC;
    localparam logic [3:0] ADDRESS_CAL_LAST  = 4'hD;
    localparam logic [3:0] ADDRESS_STATE     = 4'hE;
    localparam logic [3:0] ADDRESS_TRIM      = 4'hF;

    localparam logic [6:0] WINDOW_MIN = 7'd15;  // 30 mV
    localparam logic [6:0] WINDOW_MAX = 7'd63;

    // WRITE CHECK
    function automatic logic channel_ok(input logic [7:0] value);
        channel_ok = (value >= 8'd10) && (value <= 8'd20);
    endfunction

    logic accepted;

    always_comb begin
        case (address)
            ADDRESS_N, ADDRESS_CAL_FIRST, ADDRESS_CAL_LAST:
                accepted = channel_ok(write_data);
            ADDRESS_CONTROL:   accepted = (write_data[7:4] == 4'd0);
            ADDRESS_WINDOW:    accepted = (write_data >= 8'(WINDOW_MIN)) && (write_data <= 8'(WINDOW_MAX));
            ADDRESS_INDEX:     accepted = (write_data[7:5] == 3'd0);
            ADDRESS_TABLE:     accepted = (write_data[7:5] == 3'd0);
            ADDRESS_BASE_TRIM: accepted = (write_data[7:3] == 5'd0);
            // Bits 6 to 4 of TRIM read the INDEX band's range and are ignored on a write, so that a
            // read-modify-write of the majority is accepted.
            ADDRESS_TRIM:      accepted = !write_data[7] && (write_data[3:0] >= 4'd1) && (write_data[3:0] <= 4'd8);
            default:           accepted = 1'b0;
        endcase
    end

    // REGISTERS
    logic       bad_write;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            channel         <= 5'd20;
            window          <= 7'd30;
            calibrate_first <= 5'd10;
            calibrate_last  <= 5'd20;
            base_trim       <= 3'd4;
            majority        <= 4'd4;
            table_band      <= '0;
            table_tracking  <= 1'b0;
            bad_write       <= 1'b0;
            start           <= 1'b0;
            calibrate       <= 1'b0;
            relock_test     <= 1'b0;
            clear           <= 1'b0;
            table_write     <= 1'b0;
            table_data      <= '0;
        end else begin
            start       <= 1'b0;
            calibrate   <= 1'b0;
            relock_test <= 1'b0;
            clear       <= 1'b0;
            table_write <= 1'b0;

            if (base_trim_up && base_trim != 3'd7)
                base_trim <= base_trim + 3'd1;
            else if (base_trim_down && base_trim != 3'd0)
                base_trim <= base_trim - 3'd1;

            if (write_enable) begin
                if (!accepted) begin
                    bad_write <= 1'b1;
                end else begin
                    case (address)
                        ADDRESS_N:         channel <= write_data[4:0];
                        ADDRESS_CAL_FIRST: calibrate_first <= write_data[4:0];
                        ADDRESS_CAL_LAST:  calibrate_last <= write_data[4:0];
                        ADDRESS_WINDOW:    window <= write_data[6:0];
                        ADDRESS_BASE_TRIM: base_trim <= write_data[2:0];
                        ADDRESS_TRIM:      majority <= write_data[3:0];
                        ADDRESS_CONTROL: begin
                            start       <= write_data[0];
                            calibrate   <= write_data[1];
                            relock_test <= write_data[2];
                            clear       <= write_data[3];
                            if (write_data[3]) bad_write <= 1'b0;
                        end
                        ADDRESS_INDEX: begin
                            table_band     <= write_data[3:0];
                            table_tracking <= write_data[4];
                        end
                        ADDRESS_TABLE: begin
                            table_data  <= write_data[4:0];
                            table_write <= 1'b1;
                        end
                        default: ;
                    endcase
                end
            end
        end
    end

    // READ
    always_comb begin
        case (address)
            ADDRESS_N:         read_data = {3'd0, channel};
            ADDRESS_STATUS:    read_data = {3'd0, bad_write, |trim_failed, busy, lol, lock};
            ADDRESS_WINDOW:    read_data = {1'b0, window};
            ADDRESS_EXCURSION: read_data = {1'b0, excursion};
            ADDRESS_RELOCK:    read_data = relock_count;
            ADDRESS_BAND:      read_data = {4'd0, band};
            ADDRESS_INDEX:     read_data = {3'd0, table_tracking, table_band};
            ADDRESS_TABLE:     read_data = {3'd0, table_read};
            ADDRESS_BASE_TRIM: read_data = {5'd0, base_trim};
            ADDRESS_FAIL_LOW:  read_data = trim_failed[7:0];
            ADDRESS_FAIL_HIGH: read_data = trim_failed[15:8];
            ADDRESS_CAL_FIRST: read_data = {3'd0, calibrate_first};
            ADDRESS_CAL_LAST:  read_data = {3'd0, calibrate_last};
            ADDRESS_STATE:     read_data = {4'd0, state};
            ADDRESS_TRIM:      read_data = {1'b0, low_alpha[table_band], fine_ranges[table_band], majority};
            default:           read_data = 8'd0;
        endcase
    end

endmodule
