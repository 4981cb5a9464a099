// SPDX-License-Identifier: Apache-2.0
// conv behind one input and one output vector, because vlnggen orders the
// ports of the top module by its own rule. d_cosim maps its first digital
// node to the highest bit of each vector.

`default_nettype none

module conv_cosim (
    input  logic [3:0]  din,    // {pd, fs, ckn, ckp}
    output logic [16:0] dout    // {valid, code}
);

    conv core (
        .ckp(din[0]),
        .ckn(din[1]),
        .fs(din[2]),
        .pd(din[3]),
        .code(dout[15:0]),
        .valid(dout[16])
    );

endmodule

`default_nettype wire
