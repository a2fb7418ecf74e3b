PURA tia: whole front end with the coil, 24 mVrms at 1 kHz
* ----------------------------------------------------------------------------
* tia.sp  Transient transimpedance, THD and supply current
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

* level scales the tone, for THD against output level
.param range_hi=0 lcoil=0.9 level=1
.csparam range_sel={range_hi}
.param zt_nominal={6k*(1+9*range_hi)}
.param icoil_peak={0.024*sqrt(2)/zt_nominal}
.param emf_peak={icoil_peak*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 sin(0 {level*emf_peak} 1k)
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
save v(xdut.sel_lo) v(xdut.sel_hi) v(range_act) v(vdd) v(out) v(vref) i(vcoil) i(vcell)
tran 1u 9m 0 1u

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
wrdata tia.dat v(out) v(vref) i(vcoil) i(vcell)
.endc
