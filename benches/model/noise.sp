PURA model: output noise of the front end for the model's comparison
* ----------------------------------------------------------------------------
* noise.sp  Output noise density of the front end
* ----------------------------------------------------------------------------

$include

.param range_hi=$range_hi lcoil=$lcoil

* ------------------------------------------------ fixture
Vcell   cell      0       {vdd}
Rcell   cell      vdd     10
Vref    vref_src  0       0.6
Rref    vref_src  vref    10
Cpad    tin       0       20p
Rload   out       vref    50k
Cload   out       vref    5p

* ------------------------------------------------ coil
* The coil's own 2 kOhm is left noiseless, as the noise limits are defined.
Vemf    vref      emf     dc 0 ac 1
Lcoil   emf       coil_l  {lcoil}
Rcoil   coil_l    coil_r  2k noisy=0
Vcoil   coil_r    tin     0

* ------------------------------------------------ range pin
Vrange  rsel      0       {range_hi*vdd}
Rrange  rsel      range   1k

Xdut    vdd 0 vref tin out range pura

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vref) i(vcell)
op
let icell_ua = -i(vcell)*1e6
echo "icell_ua = $&icell_ua"
* A save list would leave the noise vectors out
save all
noise v(out, vref) vemf dec 40 100 10k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
