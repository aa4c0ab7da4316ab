// Schedule wrapped with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

`ifndef ACQUISITION_CODE
`define ACQUISITION_CODE 5
`endif
`ifndef TRACKING_CODE
`define TRACKING_CODE 14
`endif

// d_cosim maps its first node to the most significant bit of each vector.
module schedule_cosim (
    input  wire [3:0] in_bits,   // clk, rst_n, high, low
    output wire [4:0] out_bits   // gain_code[4:0]
);

    schedule #(
        .RESET_ACQUISITION (5'(`ACQUISITION_CODE)),
        .RESET_TRACKING    (5'(`TRACKING_CODE))
    ) core (
        .clk              (in_bits[3]),
        .rst_n            (in_bits[2]),
        .enable           (1'b1),
        .high             (in_bits[1]),
        .low              (in_bits[0]),
        .band             (4'd0),
        .freeze           (1'b0),
        .frozen_code      (5'd0),
        .write_enable     (1'b0),
        .write_band       (4'd0),
        .write_tracking   (1'b0),
        .write_code       (5'd0),
        .read_band        (4'd0),
        .read_tracking    (1'b0),
        .read_code        (),
        .acquisition_code (),
        .tracking_code    (),
        .gain_code        (out_bits)
    );

endmodule
