PURA release: the tone dropped under VR in the 6 kOhm range
* ----------------------------------------------------------------------------
* release.sp  6 kOhm to 60 kOhm after the counted hold
* ----------------------------------------------------------------------------

.include fixture.inc
.include modes.inc

* The controller starts in the 6 kOhm range after EN. The tone sits between
* VR and VA, then drops to a tenth of VA at drop_ms. LOAD at clock edge
* preload_edge leaves the hold counter 16 edges short of its end, so the
* count's last cycles are simulated and the rest is left to the RTL
* testbench.
.param lcoil=0.9 drop_ms=2 preload_edge=115 va_mv=48 before=0.5 after=0.1
.param emf_per_mv={1m/64.8k*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
Bemf    vref    emf     v = {va_mv*emf_per_mv}*(time < {drop_ms*1m} ? {before} : {after})*sin(6.283185307e3*time)
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ mode pins
* EN rises at 50 us, because the event model holds no output at the
* operating point, where the front end is therefore taken powered down.
Ven     en_src    0     pwl(0 0 50u 0 {50u+100n} {vdd})
Ren     en_src    en    1k
Vrange  range_src 0     0
Rrange  range_src range 1k
Vauto   auto_src  0     {vdd}
Rauto   auto_src  auto  1k
Vload   ctl_load  0     pwl(0 0 {(preload_edge+0.25)*clock_period} 0 {(preload_edge+0.25)*clock_period+20n} {vdd} {(preload_edge+0.75)*clock_period} {vdd} {(preload_edge+0.75)*clock_period+20n} 0)

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.tran 1u {(preload_edge+40)*clock_period} 0 1u
.save v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)
.endc
