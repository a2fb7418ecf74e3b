* ----------------------------------------------------------------------------
* fixture.inc  Supply, reference, pad and load of the front end
* ----------------------------------------------------------------------------

.include blocks.inc

* ------------------------------------------------ zinc-air cell
Vcell   cell      0     {vdd}
Rcell   cell      vdd   10

* A live front end draws about 45 uA and a dead reference well under 1 uA.
* The decks compare -i(vcell) with this, and pura/wrdata.py holds the same value.
.csparam supply_dead_ua=10

* ------------------------------------------------ common-mode reference
Vref    vref_src  0     0.6
Rref    vref_src  vref  10

* ------------------------------------------------ input pad
Cpad    tin       0     20p

* ------------------------------------------------ preamplifier input
Rload   out       vref  50k
Cload   out       vref  5p
