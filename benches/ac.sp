PURA ac: transimpedance and flatness with the coil
* ----------------------------------------------------------------------------
* ac.sp  Transimpedance at 1 kHz and flatness, 100 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include fixture.inc

.param range_hi=0 lcoil=0.9

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 ac 1
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
op
let icell_ua = -i(vcell)*1e6
echo "icell_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end

ac dec 50 100 10k
let zt = abs((v(out) - v(vref)) / i(vcoil))
meas ac zt_1k find zt at=1k
let zt_kohm = zt_1k / 1k
let flat_db = vecmax(abs(db(zt / zt_1k)))
echo "zt_kohm = $&zt_kohm"
echo "flat_db = $&flat_db"

* ------------------------------------------------ curve, 10 Hz to 1 MHz
ac dec 20 10 1meg
let zt_curve = (v(out) - v(vref)) / i(vcoil)
wrdata ac.dat zt_curve
.endc
