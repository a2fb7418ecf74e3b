PURA wake: EN rising at the coil current's peak, full-scale tone
* ----------------------------------------------------------------------------
* wake.sp  Electronics and output after EN rises, manual range
* ----------------------------------------------------------------------------

.include fixture.inc
.include modes.inc

* The tone gives 24 mVrms at OUT. Its current lags the EMF by atan(wL/R),
* so EN rises at the current's peak. The OTA's offset at 3 sigma enters as
* the DC part of the coil's EMF, whose current settles with the coil's L/R.
.param range_hi=0 lcoil=0.9 vos_mv=0.8
.param zt_nominal={6k*(1+9*range_hi)}
.param icoil_peak={0.024*sqrt(2)/zt_nominal}
.param lag={atan(6.283185307*1k*lcoil/2k)}
.param enable_ms={2+(1.570796327+lag)/6.283185307}

* ------------------------------------------------ coil
Vemf    vref    emf     dc {vos_mv*1m} sin({vos_mv*1m} {icoil_peak*sqrt(4e6+pow(6.283185307*1k*lcoil, 2))} 1k)
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ mode pins
Ven     en_src    0     pwl(0 0 {enable_ms*1m} 0 {enable_ms*1m+100n} {vdd})
Ren     en_src    en    1k
Vrange  range_src 0     {range_hi*vdd}
Rrange  range_src range 1k
Vauto   auto_src  0     0
Rauto   auto_src  auto  1k
Vload   ctl_load  0     0

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.tran 1u {enable_ms*1m+4.6m} 0 1u
.save v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)

.control
set wr_singlescale
set wr_vecnames
run
wrdata modes.dat v(out) v(vref) v(xdut.sel_hi) v(xdut.att) v(xdut.rel) i(vcell) v(vdd) v(clk) v(ctl_load) v(auto) v(en)
.endc
