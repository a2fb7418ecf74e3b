PURA ac: transimpedance and flatness with the coil
* ----------------------------------------------------------------------------
* ac.sp  Transimpedance at 1 kHz and flatness, 100 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param range_hi=0 lcoil=0.9
.csparam range_sel={range_hi}

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 ac 1
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range auto en clk range_act pura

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

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)
let sel_hi_v = v(xdut.sel_hi)
let range_act_v = v(range_act)
let rail_v = v(vdd)
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - range_sel*rail_v) gt 0.1*rail_v | abs(range_act_v - range_sel*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - range_sel)*rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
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
