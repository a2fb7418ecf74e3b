PURA overload: recovery after a 2 ms burst at 20 times full scale
* ----------------------------------------------------------------------------
* overload.sp  Recovery from a 20x full-scale tone burst
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param range_hi=0 lcoil=0.9
.csparam range_sel={range_hi}

* Full scale gives 24 mVrms at the output at 1 kHz, as in the tia bench
.param zt_nominal={6k*(1+9*range_hi)}
.param icoil_peak={0.024*sqrt(2)/zt_nominal}
.param emf_peak={icoil_peak*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ burst envelope
* Full scale, 20 times full scale from 3 ms to 5 ms, full scale again.
* Both edges start at a zero crossing of the tone and last 1 us.
Venv    envelope  0     pwl(0 1  3m 1  3.001m 20  5m 20  5.001m 1)

* ------------------------------------------------ coil
Bemf    vref    emf     v = {emf_peak}*v(envelope)*sin(6.283185307e3*time)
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
save v(xdut.sel_lo) v(xdut.sel_hi) v(range_act) v(vdd) v(out) v(vref) i(vcell)
tran 1u 12m 0 1u

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)[0]
let sel_hi_v = v(xdut.sel_hi)[0]
let range_act_v = v(range_act)[0]
let rail_v = v(vdd)[0]
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - range_sel*rail_v) gt 0.1*rail_v | abs(range_act_v - range_sel*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - range_sel)*rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
  quit
end
wrdata overload.dat v(out) v(vref) i(vcell)
.endc
