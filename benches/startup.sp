PURA startup: current reference from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Reference start-up from a zinc-air cell ramp
* ----------------------------------------------------------------------------

.include ../spice/pura_bias.spice

.param ramp_us=1
.param delay_us=5
.param settle_us=400

* ------------------------------------------------ zinc-air cell
Vcell   cell   0      pwl(0 0  {delay_us*1u} 0  {(delay_us+ramp_us)*1u} {vdd})
Rcell   cell   vdd    10

* ------------------------------------------------ reference, OTA bias diode and detector input
Xbias   vdd    0      iref   idet   en     pura_bias
Ren     vdd    en     1k
Viref   iref   diode  0
Xdiode  diode  diode  0  0   sky130_fd_pr__nfet_01v8_lvt  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xdet    idet   idet   0  0   sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ half the OTA diode, as the detector takes 1 uA

* Gear integration, because the trapezoidal rule leaves a point-to-point
* ringing of up to 20% in the sense source's current after the kick.
.options method=gear
.tran 20n {(delay_us+ramp_us+settle_us)*1u} 0 {0.2u}
.save v(vdd) i(viref)

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd) i(viref)

* final values
let n = length(time)
let vdd_end = v(vdd)[n-1]
let iref_end = i(viref)[n-1]
let iref_ua = iref_end*1e6
echo "iref_ua = $&iref_ua"

* A dead reference is within 5% of its own final value at once, so no
* time is printed unless the final current reaches half the design value.
if iref_end < 1e-6
  echo "the reference sits in its zero-current state: no t_on_us is printed"
  quit
end

* first time at 95% of the final supply (samples below it moved 1 s late)
let above = v(vdd) ge 0.95*vdd_end
let t95 = vecmin(time + (1 - above))
let vdd95_us = t95*1e6

* last time outside 5% of the final current
let outside = abs(i(viref) - iref_end) gt 0.05*iref_end
let t_out = vecmax(time*outside)

let t_on_us = 1e6*(t_out - t95)
if t_on_us < 0
  let t_on_us = 0
end
echo "vdd95_us = $&vdd95_us"
echo "t_on_us = $&t_on_us"
.endc

.end
