PURA turnon: EN rising with a strong tone, automatic range
* ----------------------------------------------------------------------------
* turnon.sp  Start in the 6 kOhm range, unclipped
* ----------------------------------------------------------------------------

.include fixture.inc
.include modes.inc

* The tone is twelve times VA at SENSE in the 60 kOhm range, which would
* clip there at 1.1 V. The front end sits in power-down until enable_ms.
.param lcoil=0.9 enable_ms=1 va_mv=48 level=12
.param emf_per_mv={1m/64.8k*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))}

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 sin(0 {va_mv*emf_per_mv*level} 1k)
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ mode pins
Ven     en_src    0     pwl(0 0 {enable_ms*1m} 0 {enable_ms*1m+100n} {vdd})
Ren     en_src    en    1k
Vrange  range_src 0     0
Rrange  range_src range 1k
Vauto   auto_src  0     {vdd}
Rauto   auto_src  auto  1k
Vload   ctl_load  0     0

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.tran 1u {enable_ms*1m+7m} 0 1u
.save v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)
.endc
