PURA toggle: output settling after range edges, with the tone on
* ----------------------------------------------------------------------------
* toggle.sp  Settling after a RANGE edge each way, 1 kHz tone
* ----------------------------------------------------------------------------

.include fixture.inc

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

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) i(vcell)
tran 1u 7m 0 1u
wrdata toggle.dat v(out) v(vref) i(vcell)
.endc
