* ----------------------------------------------------------------------------
* pura.spice  PURA telecoil front end, top level
* ----------------------------------------------------------------------------

.subckt pura VDD VSS VREF TIN OUT RANGE AUTO EN CLK RANGE_ACT

* AMP and FORCE are joined here, so the loop can be broken on the core alone
Xbias  VDD VSS IREF IDET EN                                       pura_bias
Xcore  VDD VSS VREF TIN AMP AMP SENSE SEL_LO SEL_HI IREF          pura_core
Xrout  SENSE OUT VSS                                              pura_rout
Xdet   VDD VSS VREF SENSE IDET EN AUTO SEL_HI RST ATT REL         pura_det
Xctl   CLK EN AUTO RANGE ATT REL SEL_LO SEL_HI RANGE_ACT RST VDD VSS  pura_ctl

.ends pura
