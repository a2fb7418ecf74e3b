PURA ratio: both ranges at 1 kHz in one run, one mismatch sample
* ----------------------------------------------------------------------------
* ratio.sp  Range ratio at 1 kHz, 60 kOhm over 6 kOhm
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param lcoil=0.9

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 ac 1
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       dc 0
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range auto en clk range_act pura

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

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)
let sel_hi_v = v(xdut.sel_hi)
let range_act_v = v(range_act)
let rail_v = v(vdd)
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - 0*rail_v) gt 0.1*rail_v | abs(range_act_v - 0*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - 0)*rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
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

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)
let sel_hi_v = v(xdut.sel_hi)
let range_act_v = v(range_act)
let rail_v = v(vdd)
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - 1*rail_v) gt 0.1*rail_v | abs(range_act_v - 1*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - 1)*rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
  quit
end
ac lin 1 1k 1k
let zt = abs((v(out) - v(vref)) / i(vcoil))
let ratio_db = db(zt / $zt_lo)
echo "zt_lo_ohm = $zt_lo"
echo "zt_hi_ohm = $&zt"
echo "ratio_db = $&ratio_db"
.endc
