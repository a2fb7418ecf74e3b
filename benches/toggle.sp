PURA toggle: output settling after range edges, with the coil
* ----------------------------------------------------------------------------
* toggle.sp  Settling after a RANGE edge each way
* ----------------------------------------------------------------------------

.include fixture.inc

.param lcoil=0.9

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
* Up to 60 kOhm at 0.5 ms, back to 6 kOhm at 2 ms, 100 ns edges
Vrange  rsel    0       pulse(0 {vdd} 0.5m 100n 100n 1.5m 10m)
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) @m.xdut.xbias.xmout.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 3.5m 0 1u
let iref = abs(@m.xdut.xbias.xmout.msky130_fd_pr__pfet_01v8_lvt[id])
wrdata toggle.dat v(out) v(vref) iref
.endc
