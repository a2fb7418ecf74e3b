* ----------------------------------------------------------------------------
* pura_core.spice  OTA and range network, the drawn core
* ----------------------------------------------------------------------------

.subckt pura_core VDD VSS VREF TIN AMP FORCE SENSE RANGE IREF

* ------------------------------------------------ blocks
Xota    VDD VSS VREF TIN AMP IREF        pura_ota
Xrange  VDD VSS TIN FORCE SENSE RANGE    pura_range

.ends pura_core
