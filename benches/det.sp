PURA det: range detector with the reference, thresholds in the 60 kOhm range
* ----------------------------------------------------------------------------
* det.sp  Attack and release thresholds, gain and corner of the detector
* ----------------------------------------------------------------------------

.include ../spice/pura_bias.spice
.include ../spice/pura_rout.spice
.include ../spice/pura_det.spice

* The DC path of the detector carries tens of femtoamperes at rest, so the
* default gmin of 1e-12 S across every junction would swamp it.
.options gmin=1e-15

* ------------------------------------------------ zinc-air cell and reference
Vcell    cell      0         {vdd}
Rcell    cell      vdd       10
Vdet     vdd       vdd_det   0
Vref     vref_src  0         0.6
Rref     vref_src  vref      10

* ------------------------------------------------ digital pins
Ven      en_src    0         {vdd}
Ren      en_src    en        1k
Vsel     sel_src   0         {vdd}
Rsel     sel_src   sel       1k
* The release run opens with a 20 us reset pulse with 100 ns edges.
Vrst     rst_src   0         pwl(0 0 2u 0 2.1u {vdd} 22u {vdd} 22.1u 0)
Rrst     rst_src   rst       1k

* ------------------------------------------------ reference
* IREF feeds a diode as the OTA's bias input would.
Xbias    vdd  0  iref  idet_src  en  pura_bias
Xdiode   iref  iref  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Videt    idet_src   idet  0

* ------------------------------------------------ tone at the sense node
* The envelope and the carrier are set for each run below. The sense node
* is driven through the tap and sense gate and loaded by the output resistor
* into the preamplifier input.
Venv     env       0         pwl(0 0 1 0)
Vcar     car       0         sin(0 1 1k 50u)
Btone    tone      0         V = v(vref) + v(env)*v(car)
Vac      tone      tone_ac   dc 0 ac 1
Rtap     tone_ac   sense     300
Xrout    sense     out       0  pura_rout
Rload    out       vref      50k
Cload    out       vref      5p

* ------------------------------------------------ detector
Xdet     vdd_det  0  vref  sense  idet  en  en  sel  rst  att  rel  pura_det
Catt     att       0         2f
Crel     rel       0         2f

.control
set noaskquit
* Values that later analyses need are kept in variables, because each
* analysis opens a plot of its own.

* ------------------------------------------------ operating point
op
let idet_ua = i(videt)*1e6
echo "idet_ua = $&idet_ua"
if idet_ua < 0.5
  echo "the reference sits in its zero-current state: no figure is printed"
  quit
end
let idd_ua = (i(vdet) + i(videt))*1e6
echo "idd_ua = $&idd_ua"
let half = v(cell)/2
let attack_drop = v(xdet.det) - v(xdet.attack_ref)
let release_drop = v(xdet.det) - v(xdet.release_ref)
let vdd_value = v(cell)
set vdd_value = "$&vdd_value"
set half = "$&half"
set attack_drop = "$&attack_drop"
set release_drop = "$&release_drop"

* ------------------------------------------------ gain and corner, 60 kOhm range
* Twenty points a decade from 0.5 Hz put 100 Hz, 1 kHz and 5 kHz on indices
* 46, 66 and 80.
ac dec 20 0.5 20k
let gain = mag((v(xdet.det) - v(vref))/(v(sense) - v(vref)))
let out_gain = real((v(out) - v(vref))/(v(tone_ac) - v(vref)))
let gain_1k = gain[66]
let corner_level = 0.7071*gain_1k
let below = gain lt corner_level
let last_below = vecmax(below*(1 + vector(length(gain))))
let f_low = real(frequency[last_below - 1])
let f_high = real(frequency[last_below])
let g_low = gain[last_below - 1]
let g_high = gain[last_below]
let hp_hz = f_low + (f_high - f_low)*(corner_level - g_low)/(g_high - g_low)
echo "hp_hz = $&hp_hz"
let gain_100 = gain[46]
let gain_5k = gain[80]
let out_1k = out_gain[66]
set gain_100 = "$&gain_100"
set gain_1k = "$&gain_1k"
set gain_5k = "$&gain_5k"
set out_1k = "$&out_1k"

* ------------------------------------------------ gain, 6 kOhm range
alter vsel dc=0
op
ac lin 1 1k 1k
let gain_lo = mag((v(xdet.det) - v(vref))/(v(sense) - v(vref)))
echo "gain_lo = $&gain_lo"
alter vsel dc=$vdd_value

* ------------------------------------------------ threshold runs
* Each run ramps a tone across one threshold, at 1.3% of it a cycle or less
* for the attack and coarser for the release, stops a quarter cycle after
* the comparator's first rising edge, and takes the tone's peak at the sense
* node in that cycle (its negative peak, since the amplifier inverts). A
* first edge before the ramp's second cycle, or none, lies outside the
* window, and no figure is printed then.
let release_est = $release_drop/$gain_1k
let attack_est = $attack_drop/$gain_1k
let static_va_mv = 1e3*attack_est
let static_vr_mv = 1e3*release_est
echo "static_va_mv = $&static_va_mv"
echo "static_vr_mv = $&static_vr_mv"
set release_est = "$&release_est"
set attack_est = "$&attack_est"

* ------------------------------------------------ release at 1 kHz
* The run opens with the reset pulse, then the tone rises to 0.6 of the
* static release level in one cycle and to 1.6 of it over six more. The
* step is coarse, because the release level needs only to sit well under
* the attack level, and the figure is the level of the first cycle that
* releases, an upper bound.
let a1 = 0.6*$release_est
let a2 = 1.6*$release_est
alter @venv[pwl] = [ 0 0 50u 0 1.05m $&a1 7.05m $&a2 ]
alter @vcar[sin] = [ 0 1 1k 50u ]
stop when v(rel) > $half
tran 40u 7.05m 0 40u
let t_first = time[length(time) - 1]
let t_end = t_first + 0.25m
delete all
stop when time > $&t_end
resume
delete all
let swing = v(sense) - v(vref)
let rel_high = v(rel) gt $half
let t_rel = vecmin(time + 1e3*(1 - rel_high))
let rel_window = (time ge t_rel - 0.75m)*(time le t_rel + 0.25m)
let vr_mv_1k = -1e3*vecmin(swing*rel_window)
let kick = v(out) - v(vref) - $out_1k*(v(tone_ac) - v(vref))
let kick_release = 1e6*vecmax(abs(kick))
let release_valid = (t_rel gt 2.05m)*(t_rel lt 7.05m)
if release_valid
  echo "vr_mv_1k = $&vr_mv_1k"
end
set release_valid = "$&release_valid"
set vr_1k = "$&vr_mv_1k"
set kick_release = "$&kick_release"

* ------------------------------------------------ attack at 1 kHz
* To 0.93 of the static attack level in one cycle, then to 1.09 over twelve.
alter vrst dc=0
alter @vrst[pwl] = [ 0 0 1 0 ]
let a1 = 0.93*$attack_est
let a2 = 1.09*$attack_est
alter @venv[pwl] = [ 0 0 50u 0 1.05m $&a1 13.05m $&a2 ]
stop when v(att) > $half
tran 40u 13.05m 0 40u
let t_first = time[length(time) - 1]
let t_end = t_first + 0.25m
delete all
stop when time > $&t_end
resume
delete all
let swing = v(sense) - v(vref)
let att_high = v(att) gt $half
let t_att = vecmin(time + 1e3*(1 - att_high))
let att_window = (time ge t_att - 0.75m)*(time le t_att + 0.25m)
let va_mv_1k = -1e3*vecmin(swing*att_window)
let kick = v(out) - v(vref) - $out_1k*(v(tone_ac) - v(vref))
let kick_uv = 1e6*vecmax(abs(kick))
if kick_uv lt $kick_release
  let kick_uv = $kick_release
end
echo "kick_uv = $&kick_uv"
let attack_valid = (t_att gt 2.05m)*(t_att lt 13.05m)
if attack_valid
  echo "va_mv_1k = $&va_mv_1k"
  if $release_valid
    let hyst_db = 20*log10(va_mv_1k/$vr_1k)
    echo "hyst_db = $&hyst_db"
  end
end
set attack_valid = "$&attack_valid"
set va_1k = "$&va_mv_1k"

* ------------------------------------------------ attack at 5 kHz and 100 Hz
* Each tone rises in one cycle (three at 100 Hz, so that the high-pass
* corner sees no step) to 0.95 of the 1 kHz threshold scaled by the gain at
* its frequency, then to 1.05 of it over eight cycles.
if $attack_valid
  let centre = 1e-3*$va_1k*$gain_1k/$gain_5k
  let b1 = 0.95*centre
  let b2 = 1.05*centre
  alter @venv[pwl] = [ 0 0 50u 0 250u $&b1 1.85m $&b2 ]
  alter @vcar[sin] = [ 0 1 5k 50u ]
  stop when v(att) > $half
  tran 12u 1.85m 0 12u
  let t_first = time[length(time) - 1]
  let t_end = t_first + 50u
  delete all
  stop when time > $&t_end
  resume
  delete all
  let swing = v(sense) - v(vref)
  let att_high = v(att) gt $half
  let t_att = vecmin(time + 1e3*(1 - att_high))
  let att_window = (time ge t_att - 150u)*(time le t_att + 50u)
  let va_mv_5k = -1e3*vecmin(swing*att_window)
  if (t_att gt 450u)*(t_att lt 1.85m)
    echo "va_mv_5k = $&va_mv_5k"
  end

  let centre = 1e-3*$va_1k*$gain_1k/$gain_100
  let c1 = 0.95*centre
  let c2 = 1.05*centre
  alter @venv[pwl] = [ 0 0 50u 0 30.05m $&c1 110.05m $&c2 ]
  alter @vcar[sin] = [ 0 1 100 50u ]
  stop when v(att) > $half
  tran 400u 110.05m 0 400u
  let t_first = time[length(time) - 1]
  let t_end = t_first + 2.5m
  delete all
  stop when time > $&t_end
  resume
  delete all
  let swing = v(sense) - v(vref)
  let att_high = v(att) gt $half
  let t_att = vecmin(time + 1e3*(1 - att_high))
  let att_window = (time ge t_att - 7.5m)*(time le t_att + 2.5m)
  let va_mv_100 = -1e3*vecmin(swing*att_window)
  if (t_att gt 40.05m)*(t_att lt 110.05m)
    echo "va_mv_100 = $&va_mv_100"
  end
end

* ------------------------------------------------ power-down
alter ven dc=0
op
let idd_off_na = (i(vdet) + i(videt))*1e9
echo "idd_off_na = $&idd_off_na"
.endc

.end
