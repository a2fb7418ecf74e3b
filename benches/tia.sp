PURA tia: whole front end with the coil, 24 mVrms at 1 kHz
* ----------------------------------------------------------------------------
* tia.sp  Transient transimpedance, THD and supply current
* ----------------------------------------------------------------------------

.include fixture.inc

* level scales the tone, for THD against output level
.param range_hi=0 lcoil=0.9 level=1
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

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) i(vcoil) i(vcell)
tran 1u 9m 0 1u
wrdata tia.dat v(out) v(vref) i(vcoil) i(vcell)
.endc
