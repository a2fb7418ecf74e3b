* ----------------------------------------------------------------------------
* pura_core.spice  OTA and range network, the drawn core
* ----------------------------------------------------------------------------

.subckt pura_core VDD VSS VREF TIN AMP FORCE SENSE SEL_LO SEL_HI IREF

* ------------------------------------------------ blocks
Xota    VDD VSS VREF TIN AMP IREF        pura_ota
Xrange  VDD VSS TIN FORCE SENSE SEL_LO SEL_HI    pura_range

.ends pura_core
