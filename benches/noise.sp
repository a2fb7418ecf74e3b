PURA noise: output noise with a noiseless coil resistance
* ----------------------------------------------------------------------------
* noise.sp  Output noise density at the pin, 100 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include fixture.inc

.param range_hi=0 lcoil=0.9

* ------------------------------------------------ coil
* The coil's own 2 kOhm is left noiseless, as the noise limits are defined.
Vemf    vref    emf     dc 0 ac 1
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k noisy=0
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
op
wrdata cell.dat i(vcell)

noise v(out, vref) vemf dec 40 100 10k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
