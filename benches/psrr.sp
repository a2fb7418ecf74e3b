PURA psrr: supply rejection at 100 Hz, 1 kHz and 10 kHz
* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection at the output, coil in place
* ----------------------------------------------------------------------------

.include fixture.inc

.param range_hi=0 lcoil=0.9

* ------------------------------------------------ coil, EMF at zero
Vemf    vref    emf     dc 0
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

Xdut    vdd 0 vref tin out range pura

.control
save v(vdd) v(out) v(vref) i(vcell)
op
let icell_ua = -i(vcell)*1e6
echo "icell_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end

* The ripple is put on the cell, and the rejection is referred to the
* supply pin behind the fixture's 10 Ohm.
alter @vcell[acmag] = 1
ac dec 10 100 10k
let psrr = db(mag(v(vdd)) / mag(v(out) - v(vref)))
meas ac psrr_100_db find psrr at=100
meas ac psrr_1k_db  find psrr at=1k
meas ac psrr_10k_db find psrr at=10k
.endc
