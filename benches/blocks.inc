* ----------------------------------------------------------------------------
* blocks.inc  Every subcircuit of the front end
* ----------------------------------------------------------------------------

* Every block is included, and signoff drops the copy of each listed cell
.include ../spice/pura.spice
.include ../spice/pura_core.spice
.include ../spice/pura_bias.spice
.include ../spice/pura_ota.spice
.include ../spice/pura_range.spice
.include ../spice/pura_rout.spice
.include ../spice/pura_det.spice
