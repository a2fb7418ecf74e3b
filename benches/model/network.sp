PURA model: gates, string, shunt capacitors and output resistor
* ----------------------------------------------------------------------------
* network.sp  Gates, taps and shunt capacitors through the core's ports
* ----------------------------------------------------------------------------

$include

* ------------------------------------------------ supply and reference
Vcell     cell      0         {vdd}
Rcell     cell      vdd       10
Vref      vref_src  0         0.6
Rref      vref_src  vref      10
Rsel_on   sel_on    vdd       1k
Rsel_off  sel_off   0         1k

* ------------------------------------------------ four cores
* Each copy is pura_core as the sign-off netlist gives it, with its own
* pura_bias, and every gate is reached through the core's ports. AMP is
* left open, so the OTA drives nothing. TIN is held at VREF, so the gates
* and taps sit at VREF. A unit test current into FORCE crosses the force
* gate and the string, while SENSE carries nothing and reads the tap. Into
* SENSE, it crosses the sense gate and FORCE reads the tap.
Xbias_flo vdd 0 iref_flo vdd vdd                                                    pura_bias
Xforce_lo vdd 0 vref vref amp_flo force_flo sense_flo sel_on sel_off iref_flo     pura_core
Iforce_lo 0 force_flo dc 0 ac 1

Xbias_slo vdd 0 iref_slo vdd vdd                                                    pura_bias
Xsense_lo vdd 0 vref vref amp_slo force_slo sense_slo sel_on sel_off iref_slo     pura_core
Isense_lo 0 sense_slo dc 0 ac 1

Xbias_fhi vdd 0 iref_fhi vdd vdd                                                    pura_bias
Xforce_hi vdd 0 vref vref amp_fhi force_fhi sense_fhi sel_off sel_on iref_fhi     pura_core
Iforce_hi 0 force_fhi dc 0 ac 1

Xbias_shi vdd 0 iref_shi vdd vdd                                                    pura_bias
Xsense_hi vdd 0 vref vref amp_shi force_shi sense_shi sel_off sel_on iref_shi     pura_core
Isense_hi 0 sense_shi dc 0 ac 1

* ------------------------------------------------ output resistor
Vhold     sense_out vref      0
Xrout     sense_out out_out   0                                           pura_rout
Iout      0 out_out dc 0 ac 1

.control
save v(force_flo) v(sense_flo) v(force_slo) v(sense_slo)
save v(force_fhi) v(sense_fhi) v(force_shi) v(sense_shi) v(out_out) v(vref)

* ------------------------------------------------ resistances
ac lin 1 10 10
let r_force_lo = real(v(force_flo) - v(sense_flo))
let r_force_hi = real(v(force_fhi) - v(sense_fhi))
let r_sense_lo = real(v(sense_slo) - v(force_slo))
let r_sense_hi = real(v(sense_shi) - v(force_shi))
let r_tap_lo = real(v(sense_flo) - v(vref))
let r_tap_hi = real(v(sense_fhi) - v(vref))
let r_out = real(v(out_out) - v(vref))
echo "r_force_lo = $&r_force_lo"
echo "r_force_hi = $&r_force_hi"
echo "r_sense_lo = $&r_sense_lo"
echo "r_sense_hi = $&r_sense_hi"
echo "r_tap_lo = $&r_tap_lo"
echo "r_tap_hi = $&r_tap_hi"
echo "r_out = $&r_out"

* ------------------------------------------------ tap impedances at 100 kHz
ac lin 1 100k 100k
let z_tap_lo = v(sense_flo) - v(vref)
let z_tap_hi = v(sense_fhi) - v(vref)
let z_tap_lo_re = real(z_tap_lo)
let z_tap_lo_im = imag(z_tap_lo)
let z_tap_hi_re = real(z_tap_hi)
let z_tap_hi_im = imag(z_tap_hi)
echo "z_tap_lo_re = $&z_tap_lo_re"
echo "z_tap_lo_im = $&z_tap_lo_im"
echo "z_tap_hi_re = $&z_tap_hi_re"
echo "z_tap_hi_im = $&z_tap_hi_im"
.endc

.end
