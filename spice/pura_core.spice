* ----------------------------------------------------------------------------
* pura_core.spice  OTA and range network, the drawn core
* ----------------------------------------------------------------------------

.subckt pura_core VDD VSS VREF TIN AMP FORCE SENSE RANGE IREF

* ------------------------------------------------ blocks
Xota    VDD VSS VREF TIN AMP IREF        pura_ota
Xrange  VDD VSS TIN FORCE SENSE RANGE    pura_range

* ------------------------------------------------ wire loads
Cw_tin    TIN    VSS  20f    $ wire load, input pair gate to string head
Cw_amp    AMP    VSS  15f    $ wire load, second stage to AMP port
Cw_force  FORCE  VSS  15f    $ wire load, FORCE port to force gates
Cw_sense  SENSE  VSS  10f    $ wire load, sense gates to SENSE port

.ends pura_core
