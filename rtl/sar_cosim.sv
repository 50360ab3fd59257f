`timescale 1ns/1ps

// d_cosim sees one input and one output vector, because vlnggen reorders ports
module sar_cosim (
    input  logic [3:0]  in,
    output logic [24:0] out
);

    sar_logic logic_core (
        .clk(in[0]),
        .rst_n(in[1]),
        .speed(in[2]),
        .cmp(in[3]),
        .d(out[9:0]),
        .sample(out[10]),
        .strobe_en(out[11]),
        .slow(out[12]),
        .code(out[22:13]),
        .done(out[23]),
        .balance_en(out[24])
    );

endmodule
