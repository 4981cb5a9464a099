// SPDX-License-Identifier: Apache-2.0
// Lint case: an implicit net, which `default_nettype none must turn into an error
`default_nettype none

module implicit_net (
    input  logic a,
    output logic y
);

    assign typo = a;
    assign y = typo;

endmodule

`default_nettype wire
