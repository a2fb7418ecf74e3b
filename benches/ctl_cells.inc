* ----------------------------------------------------------------------------
* ctl_cells.inc  Controller on the kit's transistors
* ----------------------------------------------------------------------------

* The flow's final netlist on the kit's cells, written by make ctl. The
* benches that start from an operating point take the controller this way,
* because an event-driven model holds no output at a DC solution.
.include ../build/ctl/pura_ctl.spice
