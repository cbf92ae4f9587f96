// ----------------------------------------------------------------------------
// trim_sar_cosim.sv    trim_sar on one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// vlnggen orders the ports of a module as it likes, so every pin goes
// through one vector each way. The d_cosim instance lists each vector MSB
// first: its first input node drives pins_in[3] (clk) and its first output
// node is pins_out[7] (sample).

module trim_sar_cosim (
    input  logic [3:0] pins_in,
    output logic [7:0] pins_out
);

    trim_sar sar (
        .clk     (pins_in[3]),
        .rst_n   (pins_in[2]),
        .start   (pins_in[1]),
        .cmp     (pins_in[0]),
        .sample  (pins_out[7]),
        .cmp_clk (pins_out[6]),
        .code    (pins_out[5:1]),
        .done    (pins_out[0])
    );

endmodule
