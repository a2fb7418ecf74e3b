PURA range gates bench
* ----------------------------------------------------------------------------
* gates.sp  On-resistance of the force and sense gates
* ----------------------------------------------------------------------------

* The range network is drawn inside pura_core, so its schematic is included here
.include ../spice/pura_range.spice

* ------------------------------------------------ supply and range pins
Vcell      cell      0    {vdd}
Rcell      cell      vdd  10
Rsel_on    sel_on    vdd  1k
Rsel_off   sel_off   0    1k

* ------------------------------------------------ held taps
* No DC current flows into FORCE or SENSE, so both taps sit at TIN.
Vtap_m50   tap_m50   0  0.55
Vtap_0     tap_0     0  0.6
Vtap_p50   tap_p50   0  0.65

* ------------------------------------------------ gates under test
* Each copy drives a unit AC test current into one gate. The other port
* carries no current and reads the tap, so the drop is the gate alone.

* force gates
Xforce_lo_m50   vdd  0  tap_m50  f_force_lo_m50   s_force_lo_m50   sel_on sel_off  pura_range
Xforce_lo_0     vdd  0  tap_0    f_force_lo_0     s_force_lo_0     sel_on sel_off  pura_range
Xforce_lo_p50   vdd  0  tap_p50  f_force_lo_p50   s_force_lo_p50   sel_on sel_off  pura_range
Xforce_hi_m50   vdd  0  tap_m50  f_force_hi_m50   s_force_hi_m50   sel_off sel_on  pura_range
Xforce_hi_0     vdd  0  tap_0    f_force_hi_0     s_force_hi_0     sel_off sel_on  pura_range
Xforce_hi_p50   vdd  0  tap_p50  f_force_hi_p50   s_force_hi_p50   sel_off sel_on  pura_range
Iforce_lo_m50   0    f_force_lo_m50   dc 0  ac 1
Iforce_lo_0     0    f_force_lo_0     dc 0  ac 1
Iforce_lo_p50   0    f_force_lo_p50   dc 0  ac 1
Iforce_hi_m50   0    f_force_hi_m50   dc 0  ac 1
Iforce_hi_0     0    f_force_hi_0     dc 0  ac 1
Iforce_hi_p50   0    f_force_hi_p50   dc 0  ac 1

* sense gates
Xsense_lo_m50   vdd  0  tap_m50  f_sense_lo_m50   s_sense_lo_m50   sel_on sel_off  pura_range
Xsense_lo_0     vdd  0  tap_0    f_sense_lo_0     s_sense_lo_0     sel_on sel_off  pura_range
Xsense_lo_p50   vdd  0  tap_p50  f_sense_lo_p50   s_sense_lo_p50   sel_on sel_off  pura_range
Xsense_hi_m50   vdd  0  tap_m50  f_sense_hi_m50   s_sense_hi_m50   sel_off sel_on  pura_range
Xsense_hi_0     vdd  0  tap_0    f_sense_hi_0     s_sense_hi_0     sel_off sel_on  pura_range
Xsense_hi_p50   vdd  0  tap_p50  f_sense_hi_p50   s_sense_hi_p50   sel_off sel_on  pura_range
Isense_lo_m50   0    s_sense_lo_m50   dc 0  ac 1
Isense_lo_0     0    s_sense_lo_0     dc 0  ac 1
Isense_lo_p50   0    s_sense_lo_p50   dc 0  ac 1
Isense_hi_m50   0    s_sense_hi_m50   dc 0  ac 1
Isense_hi_0     0    s_sense_hi_0     dc 0  ac 1
Isense_hi_p50   0    s_sense_hi_p50   dc 0  ac 1

* ------------------------------------------------ analysis
.control
ac lin 1 10 10

let r_force_lo_m50   = real(v(f_force_lo_m50) - v(s_force_lo_m50))
let r_force_lo_0     = real(v(f_force_lo_0) - v(s_force_lo_0))
let r_force_lo_p50   = real(v(f_force_lo_p50) - v(s_force_lo_p50))
let r_force_hi_m50   = real(v(f_force_hi_m50) - v(s_force_hi_m50))
let r_force_hi_0     = real(v(f_force_hi_0) - v(s_force_hi_0))
let r_force_hi_p50   = real(v(f_force_hi_p50) - v(s_force_hi_p50))

let r_sense_lo_m50   = real(v(s_sense_lo_m50) - v(f_sense_lo_m50))
let r_sense_lo_0     = real(v(s_sense_lo_0) - v(f_sense_lo_0))
let r_sense_lo_p50   = real(v(s_sense_lo_p50) - v(f_sense_lo_p50))
let r_sense_hi_m50   = real(v(s_sense_hi_m50) - v(f_sense_hi_m50))
let r_sense_hi_0     = real(v(s_sense_hi_0) - v(f_sense_hi_0))
let r_sense_hi_p50   = real(v(s_sense_hi_p50) - v(f_sense_hi_p50))

echo "r_force_lo_m50 = $&r_force_lo_m50"
echo "r_force_lo_0 = $&r_force_lo_0"
echo "r_force_lo_p50 = $&r_force_lo_p50"
echo "r_force_hi_m50 = $&r_force_hi_m50"
echo "r_force_hi_0 = $&r_force_hi_0"
echo "r_force_hi_p50 = $&r_force_hi_p50"
echo "r_sense_lo_m50 = $&r_sense_lo_m50"
echo "r_sense_lo_0 = $&r_sense_lo_0"
echo "r_sense_lo_p50 = $&r_sense_lo_p50"
echo "r_sense_hi_m50 = $&r_sense_hi_m50"
echo "r_sense_hi_0 = $&r_sense_hi_0"
echo "r_sense_hi_p50 = $&r_sense_hi_p50"
.endc

.end
