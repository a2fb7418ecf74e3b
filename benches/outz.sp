PURA outz: output impedance at 1 kHz with the coil in place
* ----------------------------------------------------------------------------
* outz.sp  Output impedance of the OUT pin at 1 kHz
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param range_hi=0 lcoil=0.9
.csparam range_sel={range_hi}

* ------------------------------------------------ coil, EMF at zero
Vemf    vref    emf     dc 0
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range auto en clk range_act pura

* ------------------------------------------------ test current into OUT
Iout    vref    out     dc 0 ac 1

.control
save v(out) v(vref) i(vcell)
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

* The fixture's 50 kOhm || 5 pF load stays on the pin, so its admittance
* is taken out of the one measured with 1 A of test current.
ac lin 1 1k 1k
let zpin = v(out) - v(vref)
let yout = 1/zpin - (1/50k + j(2*pi*frequency*5p))
let zout = 1/yout
let zout_kohm = mag(zout) / 1k
let zout_deg = 180/pi*ph(zout)
echo "zout_kohm = $&zout_kohm"
echo "zout_deg = $&zout_deg"
.endc
