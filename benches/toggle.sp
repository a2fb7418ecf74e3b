PURA toggle: output settling after range edges, with the tone on
* ----------------------------------------------------------------------------
* toggle.sp  Settling after a RANGE edge each way, 1 kHz tone
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param lcoil=0.9
.param icoil_peak={0.024*sqrt(2)/60k}
.param emf_peak={icoil_peak*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
* The tone gives 24 mVrms in the 60 kOhm range. It starts at 0 s, so the
* coil's L/R transient (0.45 ms at most) has died out by the first edge.
Vemf    vref    emf     dc 0 sin(0 {emf_peak} 1k)
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
* Up to 60 kOhm at 3 ms, back to 6 kOhm at 5 ms, 100 ns edges
Vrange  rsel    0       pulse(0 {vdd} 3m 100n 100n {2m-100n} 10m)
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.control
set wr_singlescale
set wr_vecnames
save v(xdut.sel_lo) v(xdut.sel_hi) v(range_act) v(vdd) v(out) v(vref) i(vcell)
tran 1u 7m 0 1u

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)[0]
let sel_hi_v = v(xdut.sel_hi)[0]
let range_act_v = v(range_act)[0]
let rail_v = v(vdd)[0]
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - 0*rail_v) gt 0.1*rail_v | abs(range_act_v - 0*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - 0)*rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
  quit
end
wrdata toggle.dat v(out) v(vref) i(vcell)
.endc
