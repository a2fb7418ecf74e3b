PURA startup_en: current reference waking from power-down
* ----------------------------------------------------------------------------
* startup_en.sp  Reference start-up from EN after power-down
* ----------------------------------------------------------------------------

.include ../spice/pura_bias.spice

.param off_us=200
.param edge_ns=100
.param settle_us=400

* ------------------------------------------------ zinc-air cell, up before EN
Vcell   cell   0      pwl(0 0  5u 0  6u {vdd})
Rcell   cell   vdd    10

* ------------------------------------------------ host's EN driver
Vdrive  drive  0      pwl(0 0  {off_us*1u} 0  {off_us*1u + edge_ns*1n} {vdd})
Rdrive  drive  en     1k

* ------------------------------------------------ reference, OTA bias diode and detector input
Xbias   vdd    0      iref   idet   en     pura_bias
Viref   iref   diode  0
Xdiode  diode  diode  0  0   sky130_fd_pr__nfet_01v8_lvt  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xdet    idet   idet   0  0   sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ half the OTA diode, as the detector takes 1 uA

* Gear integration, as in the startup bench, because the trapezoidal rule
* rings in the sense source's current after the kick.
.options method=gear
.tran 20n {(off_us+settle_us)*1u} 0 {0.2u}
.save v(vdd) v(drive) v(en) i(viref) i(vcell)

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup_en.dat v(en) i(viref) i(vcell)

* supply current in power-down, over the last 20 us before the edge
meas tran t_edge when v(drive)=0.01 rise=1
let off_from = t_edge - 20e-6
let off_to = t_edge - 1e-6
meas tran idd_off avg i(vcell) from=$&off_from to=$&off_to
let idd_off_na = -idd_off*1e9
echo "idd_off_na = $&idd_off_na"

let n = length(time)
let vdd_end = v(vdd)[n-1]
let iref_end = i(viref)[n-1]
let iref_ua = iref_end*1e6
echo "iref_ua = $&iref_ua"

* A dead reference never leaves zero, so no time is printed unless the
* final current reaches half the design value.
if iref_end < 1e-6
  echo "the reference stayed in power-down or its zero-current state: no t_on_us is printed"
  quit
end

* first time EN is at half the supply, after the edge starts
let above = (v(en) ge 0.5*vdd_end) * (time gt t_edge)
let t50 = vecmin(time + (1 - above))
let en50_us = t50*1e6

* last time outside 5% of the final current
let outside = abs(i(viref) - iref_end) gt 0.05*iref_end
let t_out = vecmax(time*outside)

let t_on_us = 1e6*(t_out - t50)
if t_on_us < 0
  let t_on_us = 0
end
echo "en50_us = $&en50_us"
echo "t_on_us = $&t_on_us"
.endc

.end
