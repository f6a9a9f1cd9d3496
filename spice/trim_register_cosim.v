// Trim register for ngspice d_cosim
`timescale 1ns/1ps

// d_cosim connects ports by position and hands each vector over leftmost bit first, so the
// ranges ascend and the instance lists clk, rst_n, trim_we, then code bits 0 to 5 in that order.
// Built into a Verilator model with the synthesised netlist, each kit cell written as its
// Liberty function.
module trim_register_cosim (
    input  [0:8] in,
    output [0:5] out
);

    wire [5:0] code;

    trim_register register (
        .clk(in[0]),
        .rst_n(in[1]),
        .trim_we(in[2]),
        .trim_code({in[8], in[7], in[6], in[5], in[4], in[3]}),
        .code(code)
    );

    assign out = {code[0], code[1], code[2], code[3], code[4], code[5]};

endmodule
