PURA noise: output noise with a noiseless coil resistance
* ----------------------------------------------------------------------------
* noise.sp  Output noise density at the pin, 100 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param range_hi=0 lcoil=0.9
.csparam range_sel={range_hi}

* ------------------------------------------------ coil
* The coil's own 2 kOhm is left noiseless, as the noise limits are defined.
Vemf    vref    emf     dc 0 ac 1
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k noisy=0
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.control
set wr_singlescale
set wr_vecnames
op
wrdata cell.dat i(vcell)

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

noise v(out, vref) vemf dec 40 100 10k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
