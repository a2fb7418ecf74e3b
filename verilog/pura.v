// ----------------------------------------------------------------------------
// pura.v  Netlist view of the PURA hard block
// ----------------------------------------------------------------------------
// The module holds no behaviour. It gives an integrator's netlist the pins
// of the analog hard block, in the order of the SPICE subcircuit pura.

(* blackbox *)
module pura (
    inout  wire VDD,
    inout  wire VSS,
    input  wire VREF,
    input  wire TIN,
    output wire OUT,
    input  wire RANGE,
    input  wire AUTO,
    input  wire EN,
    input  wire CLK,
    output wire RANGE_ACT
);
endmodule
