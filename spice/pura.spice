* ----------------------------------------------------------------------------
* pura.spice  PURA telecoil front end, top level
* ----------------------------------------------------------------------------

.subckt pura VDD VSS VREF TIN OUT RANGE

* AMP and FORCE are joined here, so the loop can be broken on the core alone
Xbias  VDD VSS IREF                                   pura_bias
Xcore  VDD VSS VREF TIN AMP AMP SENSE RANGE IREF      pura_core
Xrout  SENSE OUT VSS                                  pura_rout

.ends pura
