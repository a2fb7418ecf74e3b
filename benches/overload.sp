PURA overload: recovery after a 2 ms burst at 20 times full scale
* ----------------------------------------------------------------------------
* overload.sp  Recovery from a 20x full-scale tone burst
* ----------------------------------------------------------------------------

.include fixture.inc

.param range_hi=0 lcoil=0.9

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

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) i(vcell)
tran 1u 12m 0 1u
wrdata overload.dat v(out) v(vref) i(vcell)
.endc
