PURA ratio: both ranges at 1 kHz in one run, one mismatch sample
* ----------------------------------------------------------------------------
* ratio.sp  Range ratio at 1 kHz, 60 kOhm over 6 kOhm
* ----------------------------------------------------------------------------

.include fixture.inc

.param lcoil=0.9

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 ac 1
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       dc 0
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range pura

.control
* 6 kOhm range
op
let icell_ua = -i(vcell)*1e6
let level = v(cell)
set level = "$&level"
echo "icell_lo_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end
ac lin 1 1k 1k
let zt = abs((v(out) - v(vref)) / i(vcoil))
set zt_lo = "$&zt"

* 60 kOhm range, same sample
* The RANGE source is altered, not a parameter, because alterparam with
* reset loses the kit's FET model parameters.
alter vrange dc = $level
op
let icell_ua = -i(vcell)*1e6
echo "icell_hi_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end
ac lin 1 1k 1k
let zt = abs((v(out) - v(vref)) / i(vcoil))
let ratio_db = db(zt / $zt_lo)
echo "zt_lo_ohm = $zt_lo"
echo "zt_hi_ohm = $&zt"
echo "ratio_db = $&ratio_db"
.endc
