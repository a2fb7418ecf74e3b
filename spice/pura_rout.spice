* ----------------------------------------------------------------------------
* pura_rout.spice  Series output resistor
* ----------------------------------------------------------------------------

.subckt pura_rout SENSE OUT VSS

XRout  SENSE  OUT  VSS  sky130_fd_pr__res_high_po  w=2.85  l=33.74    $ 3.99 kOhm at tt, with the sense gate 4.02 kOhm
XRD1   VSS    VSS  VSS  sky130_fd_pr__res_high_po  w=2.85  l=33.74    $ dummy, left of the strip
XRD2   VSS    VSS  VSS  sky130_fd_pr__res_high_po  w=2.85  l=33.74    $ dummy, right of the strip

.ends pura_rout
