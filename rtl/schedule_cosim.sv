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

    schedule core (
        .clk              (in_bits[3]),
        .rst_n            (in_bits[2]),
        .enable           (1'b1),
        .high             (in_bits[1]),
        .low              (in_bits[0]),
        .acquisition_code (5'(`ACQUISITION_CODE)),
        .tracking_code    (5'(`TRACKING_CODE)),
        .gain_code        (out_bits)
    );

endmodule
