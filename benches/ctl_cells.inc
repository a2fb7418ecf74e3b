* ----------------------------------------------------------------------------
* ctl_cells.inc  Controller on the kit's transistors
* ----------------------------------------------------------------------------

* The flow's final netlist on the kit's cells, written by make ctl, for the
* benches that keep the controller's transistors in the loop.
.include ../build/ctl/pura_ctl.spice
