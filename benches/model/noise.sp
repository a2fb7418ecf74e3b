PURA model: output noise of the front end for the model's comparison
* ----------------------------------------------------------------------------
* noise.sp  Output noise density of the front end
* ----------------------------------------------------------------------------

$include

.param range_hi=$range_hi lcoil=$lcoil
.csparam range_sel={range_hi}

* ------------------------------------------------ fixture
Vcell   cell      0       {vdd}
Rcell   cell      vdd     10
Vref    vref_src  0       0.6
Rref    vref_src  vref    10
Cpad    tin       0       20p
Rload   out       vref    50k
Cload   out       vref    5p

* ------------------------------------------------ mode pins, enabled in manual range
Ven     en_src    0       {vdd}
Ren     en_src    en      1k
Vauto   auto_src  0       0
Rauto   auto_src  auto    1k
Vclk    clk_src   0       0
Rclk    clk_src   clk     1k
Cact    range_act 0       5f

* ------------------------------------------------ coil
* The coil's own 2 kOhm is left noiseless, as the noise limits are defined.
Vemf    vref      emf     dc 0 ac 1
Lcoil   emf       coil_l  {lcoil}
Rcoil   coil_l    coil_r  2k noisy=0
Vcoil   coil_r    tin     0

* ------------------------------------------------ range pin
Vrange  rsel      0       {range_hi*vdd}
Rrange  rsel      range   1k

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.control
set wr_singlescale
set wr_vecnames
save v(xdut.sel_lo) v(xdut.sel_hi) v(range_act) v(vdd) v(out) v(vref) i(vcell)
op
let icell_ua = -i(vcell)*1e6
echo "icell_ua = $&icell_ua"

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)
let sel_hi_v = v(xdut.sel_hi)
let range_act_v = v(range_act)
let rail_v = v(vdd)
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - range_sel*rail_v) gt 0.1*rail_v | abs(range_act_v - range_sel*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - range_sel)*rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
  quit
end
* A save list would leave the noise vectors out
save all
noise v(out, vref) vemf dec 40 100 10k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
