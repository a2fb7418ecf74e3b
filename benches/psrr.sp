PURA psrr: supply rejection at 100 Hz, 1 kHz and 10 kHz
* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection at the output, coil in place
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

.control
save v(vdd) v(out) v(vref) i(vcell)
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

* The ripple is put on the cell, and the rejection is referred to the
* supply pin behind the fixture's 10 Ohm.
alter @vcell[acmag] = 1
ac dec 10 100 10k
let psrr = db(mag(v(vdd)) / mag(v(out) - v(vref)))
meas ac psrr_100_db find psrr at=100
meas ac psrr_1k_db  find psrr at=1k
meas ac psrr_10k_db find psrr at=10k
.endc
