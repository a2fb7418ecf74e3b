PURA hold: a steady tone between VR and VA in either range
* ----------------------------------------------------------------------------
* hold.sp  No switch on a tone between the thresholds
* ----------------------------------------------------------------------------

.include fixture.inc
.include modes.inc

* In the 6 kOhm range LOAD at clock edge 65 (2 ms) brings the hold counter
* near its end, so the range would return 16 edges later if REL stopped
* restarting it. In the 60 kOhm range the controller takes over at 1 ms by
* AUTO.
.param range_hi=0 lcoil=0.9 va_mv=48 level=0.5 preload_edge=65
.param emf_per_mv={1m/64.8k*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 sin(0 {va_mv*emf_per_mv*level} 1k)
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ mode pins
* EN rises at 50 us, because the event model holds no output at the
* operating point, where the front end is therefore taken powered down.
Ven     en_src    0     pwl(0 0 50u 0 {50u+100n} {vdd})
Ren     en_src    en    1k
Vrange  range_src 0     {range_hi*vdd}
Rrange  range_src range 1k
Vauto   auto_src  0     pwl(0 {(1-range_hi)*vdd} 1m {(1-range_hi)*vdd} {1m+20n} {vdd})
Rauto   auto_src  auto  1k
Vload   ctl_load  0     pwl(0 0 {(preload_edge+0.25)*clock_period} 0 {(preload_edge+0.25)*clock_period+20n} {(1-range_hi)*vdd} {(preload_edge+0.75)*clock_period} {(1-range_hi)*vdd} {(preload_edge+0.75)*clock_period+20n} 0)

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.tran 1u 6m 0 1u
.save v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)
.endc
