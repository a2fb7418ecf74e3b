PURA ota: open-loop gain and input noise of the OTA with its real load
* ----------------------------------------------------------------------------
* ota.sp  OTA block bench, loaded by the range network
* ----------------------------------------------------------------------------

.include fixture.inc

.param range_hi=0 lcoil=0.9

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vsel_lo sel_lo_src  0       {(1-range_hi)*vdd}
Rsel_lo sel_lo_src  sel_lo  1k
Vsel_hi sel_hi_src  0       {range_hi*vdd}
Rsel_hi sel_hi_src  sel_hi  1k

* ------------------------------------------------ blocks
Xbias   vdd      0 iref vdd vdd                       pura_bias
Xota    vdd_ota  0 vref inn amp iref                  pura_ota
Xrange  vdd      0 tin amp sense sel_lo sel_hi        pura_range
Xrout   sense out 0                                   pura_rout
Vota    vdd      vdd_ota  0

Cw_iref   iref   0  10f    $ wire load, bias block to core
Cw_sense  sense  0  20f    $ wire load, core to output resistor

* ------------------------------------------------ loop opened at INN
* Lservo closes the loop at DC only, so INN rests at the DC level of TIN
* and Cdrive drives it alone from the test source above 1 Hz.
Lservo  tin     inn     1meg
Cdrive  inn     drive   1
Vtest   drive   vref    dc 0 ac 1

.control
save v(amp) v(inn) v(vref) v(tin) i(vota) i(vcell)

op
let icell_ua = -i(vcell)*1e6
echo "icell_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end
let idd_ua = i(vota)*1e6
let offset_mv = (v(tin) - v(vref))*1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* ------------------------------------------------ open-loop gain
* Twenty points a decade from 10 Hz put 100 Hz, 1 kHz and 100 kHz on
* indices 20, 40 and 80.
ac dec 20 10 100meg
let gain = -v(amp)/(v(inn) - v(vref))
let gain_db = db(gain)
let gain_phase = 180/pi*cph(gain)
let a0_db = gain_db[20]
let a1k_db = gain_db[40]
echo "a0_db = $&a0_db"
echo "a1k_db = $&a1k_db"

* The nulling resistor flattens the gain above its zero, so the
* gain-bandwidth product is read at 100 kHz on the integrator slope.
let gbw = mag(gain[80])*real(frequency[80])
let gbw_mhz = gbw/1meg
echo "gbw_mhz = $&gbw_mhz"
meas ac phase_gbw_deg find gain_phase at=$&gbw

* ------------------------------------------------ input noise
* The same grid puts 100 Hz, 1 kHz and 10 kHz on indices 20, 40 and 60.
save all
noise v(amp) vtest dec 20 10 10k
setplot noise1
let density = inoise_spectrum*1e9
let en_100_nv = density[20]
let en_1k_nv = density[40]
let en_10k_nv = density[60]
echo "en_100_nv = $&en_100_nv"
echo "en_1k_nv = $&en_1k_nv"
echo "en_10k_nv = $&en_10k_nv"
.endc
