PURA reattack: release from a tone just under VR, no new attack
* ----------------------------------------------------------------------------
* reattack.sp  No attack after a release at any phase of the tone
* ----------------------------------------------------------------------------

.include fixture.inc
.include modes.inc

* The tone sits at 0.9 VR in the 6 kOhm range. LOAD at clock edge
* preload_edge ends the hold count 16 edges later, and the tone's phase
* moves the release across its period in eighths. The OTA's offset enters as the DC part of the
* coil's EMF, which moves SENSE between the ranges as the offset does.
.param lcoil=0.9 preload_edge=65 phase=0 vos_mv=0 vr_mv=14 level=0.9
.param emf_per_mv={1m/64.8k*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
Vemf    vref    emf     dc {vos_mv*1m} sin({vos_mv*1m} {vr_mv*emf_per_mv*level} 1k 0 0 {45*phase})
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

.tran 1u {(preload_edge+16)*clock_period+10m} 0 1u
.save v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)
.endc
