// ----------------------------------------------------------------------------
// ctl_cosim.v  Controller's final netlist wrapped for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first.
// load is bench-only: it reaches no pin of pura_ctl, only the forces of the
// generated ctl_preload.vh.
module ctl_cosim (
    input  wire [6:0] pins,
    output wire [3:0] outputs
);

    wire load = pins[0];

    pura_ctl dut (
        .CLK       (pins[6]),
        .EN        (pins[5]),
        .AUTO      (pins[4]),
        .RANGE     (pins[3]),
        .ATT       (pins[2]),
        .REL       (pins[1]),
        .SEL_LO    (outputs[3]),
        .SEL_HI    (outputs[2]),
        .RANGE_ACT (outputs[1]),
        .RST       (outputs[0])
    );

    `include "ctl_preload.vh"

endmodule
