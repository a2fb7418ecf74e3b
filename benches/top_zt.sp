PURA top_zt: transimpedance of both ranges, 100 Hz to 10 kHz, in one run
* ----------------------------------------------------------------------------
* top_zt.sp  Range ratio and flatness of the hard block
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param lcoil=0.9

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0 ac 1  $ coil EMF, unit AC
Lcoil   emf     coil_l  {lcoil}    $ pickup coil, 0.5 or 0.9 H
Rcoil   coil_l  coil_r  2k         $ coil winding
Vcoil   coil_r  tin     0          $ coil current probe

* ------------------------------------------------ range pin
Vrange  rsel    0       dc 0
Rrange  rsel    range   1k         $ host driver

Xdut    vdd 0 vref tin out range auto en clk range_act pura

.control

* ------------------------------------------------ 6 kOhm range
op
let icell_ua = -i(vcell)*1e6
let level = v(cell)
set level = "$&level"
echo "icell_lo_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end

* ------------------------------------------------ gate drives
* The flat extraction carries the selects' schematic names only where LVS
* matches. An unmatched top names them by their coordinates, so these probes
* then void the run.
let sel_lo_v = v(xdut.sel_lo)
let sel_hi_v = v(xdut.sel_hi)
let range_act_v = v(range_act)
let rail_v = v(vdd)
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v) gt 0.1*rail_v | abs(range_act_v) gt 0.1*rail_v | abs(sel_lo_v - rail_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
  quit
end

* Point 20 of this grid is 1 kHz. Indexing avoids meas, which prints its
* result as a figure and keeps a stale value when it fails.
ac dec 20 100 10k
if abs(real(frequency[20]) - 1k) gt 1e-3
  echo "the AC grid has no point at 1 kHz: no figure is printed"
  quit
end
let zt = abs((v(out) - v(vref)) / i(vcoil))
let zt_1k = zt[20]
let flat = vecmax(abs(db(zt / zt_1k)))
set zt_lo = "$&zt_1k"
set flat_lo = "$&flat"

* ------------------------------------------------ 60 kOhm range
* RANGE moves by altering its source. alterparam with reset would drop the
* kit's FET model parameters.
alter vrange dc = $level
op
let icell_ua = -i(vcell)*1e6
echo "icell_hi_ua = $&icell_ua"
if icell_ua < supply_dead_ua
  echo "the supply current shows the reference in its zero-current state: no figure is printed"
  quit
end

* ------------------------------------------------ gate drives
let sel_lo_v = v(xdut.sel_lo)
let sel_hi_v = v(xdut.sel_hi)
let range_act_v = v(range_act)
let rail_v = v(vdd)
echo "sel_lo_v = $&sel_lo_v"
echo "sel_hi_v = $&sel_hi_v"
echo "range_act_v = $&range_act_v"
if abs(sel_hi_v - rail_v) gt 0.1*rail_v | abs(range_act_v - rail_v) gt 0.1*rail_v | abs(sel_lo_v) gt 0.1*rail_v
  echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
  quit
end

ac dec 20 100 10k
if abs(real(frequency[20]) - 1k) gt 1e-3
  echo "the AC grid has no point at 1 kHz: no figure is printed"
  quit
end
let zt = abs((v(out) - v(vref)) / i(vcoil))
let zt_hi_ohm = zt[20]
let flat_hi_db = vecmax(abs(db(zt / zt_hi_ohm)))

* ------------------------------------------------ figures
let zt_lo_ohm = $zt_lo
let flat_lo_db = $flat_lo
let ratio_db = db(zt_hi_ohm / zt_lo_ohm)
let flat_db = flat_lo_db
if flat_hi_db gt flat_lo_db
  let flat_db = flat_hi_db
end
echo "zt_lo_ohm = $&zt_lo_ohm"
echo "zt_hi_ohm = $&zt_hi_ohm"
echo "ratio_db = $&ratio_db"
echo "flat_lo_db = $&flat_lo_db"
echo "flat_hi_db = $&flat_hi_db"
echo "flat_db = $&flat_db"
.endc
