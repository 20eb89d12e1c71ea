// The trim search with its pins packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ns/1ps

module trim_cosim (
    input  logic [2:0] in_bits,   // clk, rst_n, compare_high
    output logic [6:0] out_bits   // done, compare_enable, code[4:0]
);

    // d_cosim maps the first node of each vector to its MSB
    trim_search search (
        .clk            (in_bits[2]),
        .rst_n          (in_bits[1]),
        .compare_high   (in_bits[0]),
        .code           (out_bits[4:0]),
        .compare_enable (out_bits[5]),
        .done           (out_bits[6])
    );

endmodule
