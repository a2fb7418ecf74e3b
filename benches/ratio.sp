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
let iref_ua = abs(@m.xdut.xbias.xmout.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let level = v(cell)
set level = "$&level"
echo "iref_lo_ua = $&iref_ua"
if iref_ua < 1
  echo "the reference sits in its zero-current state: no figure is printed"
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
let iref_ua = abs(@m.xdut.xbias.xmout.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
echo "iref_hi_ua = $&iref_ua"
if iref_ua < 1
  echo "the reference sits in its zero-current state: no figure is printed"
  quit
end
ac lin 1 1k 1k
let zt = abs((v(out) - v(vref)) / i(vcoil))
let ratio_db = db(zt / $zt_lo)
echo "zt_lo_ohm = $zt_lo"
echo "zt_hi_ohm = $&zt"
echo "ratio_db = $&ratio_db"
.endc
