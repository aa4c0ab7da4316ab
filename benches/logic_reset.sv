// Reset test: every output must be known after reset with unknown data inputs.
`timescale 1ns / 1ps

module logic_reset;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       en = 1'bx;
    logic       div_clk = 1'b0;
    logic       sched_high = 1'bx, sched_low = 1'bx;
    logic       mon_high = 1'bx, mon_low = 1'bx;
    logic       avg_high = 1'bx, avg_low = 1'bx;
    logic       vint_high = 1'bx, vint_low = 1'bx;
    logic [3:0] reg_addr = 4'bx;
    logic [7:0] reg_wdata = 8'bx;
    logic       reg_we = 1'b0;

    wire [7:0] reg_rdata;
    wire       lock, lol, ring_en, vint_preset, hold_preset, pump_en, sample_en, average_fast;
    wire       recentre_up, recentre_down;
    wire [3:0] band, delay_code;
    wire [1:0] fine_range;
    wire [4:0] divide_n, gain_code;
    wire [2:0] base_trim;
    wire [6:0] mon_threshold;

    panhold_logic dut (.*);

    always #10 ref_clk = !ref_clk;
    always #9.7 div_clk = !div_clk;

    // UNKNOWN-OUTPUT COUNT
    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic count_outputs(output int outputs);
        outputs = 0;
        outputs += (unknown_bits(64'(reg_rdata), 8) != 0);
        outputs += (unknown_bits(64'(lock), 1) != 0);
        outputs += (unknown_bits(64'(lol), 1) != 0);
        outputs += (unknown_bits(64'(ring_en), 1) != 0);
        outputs += (unknown_bits(64'(band), 4) != 0);
        outputs += (unknown_bits(64'(fine_range), 2) != 0);
        outputs += (unknown_bits(64'(divide_n), 5) != 0);
        outputs += (unknown_bits(64'(vint_preset), 1) != 0);
        outputs += (unknown_bits(64'(hold_preset), 1) != 0);
        outputs += (unknown_bits(64'(pump_en), 1) != 0);
        outputs += (unknown_bits(64'(sample_en), 1) != 0);
        outputs += (unknown_bits(64'(average_fast), 1) != 0);
        outputs += (unknown_bits(64'(gain_code), 5) != 0);
        outputs += (unknown_bits(64'(delay_code), 4) != 0);
        outputs += (unknown_bits(64'(base_trim), 3) != 0);
        outputs += (unknown_bits(64'(mon_threshold), 7) != 0);
        outputs += (unknown_bits(64'(recentre_up), 1) != 0);
        outputs += (unknown_bits(64'(recentre_down), 1) != 0);
    endtask

    // SEQUENCE
    // The 64-bit casts above keep X and Z as they are, so a known check sees them.
    int during, after;

    initial begin
        #35 rst_n = 1'b0;
        en = 1'b1;
        #60 count_outputs(during);
        #5 rst_n = 1'b1;
        @(posedge ref_clk);
        #1 count_outputs(after);
        // The count must see the unknown data inputs, or it cannot be trusted
        if (unknown_bits(64'(reg_wdata), 8) != 8 || unknown_bits(64'(sched_high), 1) != 1) begin
            $display("reset test cannot see unknown values");
            during = 18;
        end

        $display("reset_unknown_outputs_in_reset = %0d", during);
        $display("reset_unknown_outputs = %0d", during > after ? during : after);
        $finish;
    end

endmodule
