PURA model: OTA gain and input noise with the load of each range
* ----------------------------------------------------------------------------
* ota.sp  OTA of the core loaded by its range, loop opened at TIN
* ----------------------------------------------------------------------------

$include

* ------------------------------------------------ supply and reference
* Each copy has its own cell, so that its current shows its own reference alive
Vcell_lo  cell_lo   0         {vdd}
Rcell_lo  cell_lo   vdd_lo    10
Vcell_hi  cell_hi   0         {vdd}
Rcell_hi  cell_hi   vdd_hi    10
Vref      vref_src  0         0.6
Rref      vref_src  vref      10

* ------------------------------------------------ one core a range
* Each copy is pura_core as the sign-off netlist gives it, with pura_bias
* and pura_rout. AMP and FORCE, which the core leaves open, are joined
* here as in the top level. The string closes the loop at DC and sets the
* operating point. Above 1 Hz the 1 F capacitor holds TIN at the test
* source, as the virtual ground does in the front end, so the OTA drives
* its own range's string, sense path and load to AC ground.
Xbias_lo  vdd_lo    0         iref_lo vdd_lo vdd_lo                             pura_bias
Xcore_lo  vdd_lo    0         vref tin_lo amp_lo amp_lo sense_lo lo_on_lo lo_off_lo iref_lo  pura_core
Xrout_lo  sense_lo  out_lo    0                                                 pura_rout
Cw_iref_lo  iref_lo   0       10f
Cw_sense_lo sense_lo  0       20f
Rload_lo  out_lo    vref      50k
Cload_lo  out_lo    vref      5p
Rlo_on_lo lo_on_lo  vdd_lo    1k
Rlo_off_lo lo_off_lo 0        1k
Cdrive_lo tin_lo    drive_lo  1
Vtest_lo  drive_lo  vref      dc 0 ac 1

Xbias_hi  vdd_hi    0         iref_hi vdd_hi vdd_hi                             pura_bias
Xcore_hi  vdd_hi    0         vref tin_hi amp_hi amp_hi sense_hi hi_off_hi hi_on_hi iref_hi  pura_core
Xrout_hi  sense_hi  out_hi    0                                                 pura_rout
Cw_iref_hi  iref_hi   0       10f
Cw_sense_hi sense_hi  0       20f
Rload_hi  out_hi    vref      50k
Cload_hi  out_hi    vref      5p
Rhi_off_hi hi_off_hi 0        1k
Rhi_on_hi hi_on_hi  vdd_hi    1k
Cdrive_hi tin_hi    drive_hi  1
Vtest_hi  drive_hi  vref      dc 0 ac 1

.control
save v(amp_lo) v(amp_hi) v(tin_lo) v(tin_hi) v(vref)
save i(vcell_lo) i(vcell_hi)

op
let icell_lo_ua = -i(vcell_lo)*1e6
let icell_hi_ua = -i(vcell_hi)*1e6
echo "icell_lo_ua = $&icell_lo_ua"
echo "icell_hi_ua = $&icell_hi_ua"

* ------------------------------------------------ gain
* Twenty points a decade from 10 Hz put 1 kHz and 100 kHz on indices 40 and 80
ac dec 20 10 100meg
let gain_lo = -(v(amp_lo) - v(vref))/(v(tin_lo) - v(vref))
let gain_hi = -(v(amp_hi) - v(vref))/(v(tin_hi) - v(vref))
let a0_lo = mag(gain_lo[0])
let a0_hi = mag(gain_hi[0])
let a1k_lo = mag(gain_lo[40])
let a1k_hi = mag(gain_hi[40])
let gbw_lo_hz = mag(gain_lo[80])*real(frequency[80])
let gbw_hi_hz = mag(gain_hi[80])*real(frequency[80])
echo "a0_lo = $&a0_lo"
echo "a0_hi = $&a0_hi"
echo "a1k_lo = $&a1k_lo"
echo "a1k_hi = $&a1k_hi"
echo "gbw_lo_hz = $&gbw_lo_hz"
echo "gbw_hi_hz = $&gbw_hi_hz"

* ------------------------------------------------ input noise
* The 60 kOhm copy gives the density; its load moves it by far less than 1%.
set wr_singlescale
set wr_vecnames
* A save list would leave the noise vectors out
save all
noise v(amp_hi, vref) vtest_hi dec 20 10 100k
setplot noise1
wrdata ota_noise.dat inoise_spectrum
.endc

.end
