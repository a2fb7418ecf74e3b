PURA stab: loop gain between AMP and FORCE by Tian's method
* ----------------------------------------------------------------------------
* stab.sp  Loop gain at rest and at both signal peaks
* ----------------------------------------------------------------------------

.include fixture.inc
.include manual.inc
.include ctl_logic.inc

.param range_hi=0 lcoil=0.9
.csparam range_sel={range_hi}
.param zt_nominal={6k*(1+9*range_hi)}
.param emf_peak={0.024*sqrt(2)/zt_nominal*2k}

* ------------------------------------------------ coil
Vemf    vref    emf     dc 0
Lcoil   emf     coil_l  {lcoil}
Rcoil   coil_l  coil_r  2k
Vcoil   coil_r  tin     0

* ------------------------------------------------ range pin
Vrange  rsel    0       {range_hi*vdd}
Rrange  rsel    range   1k

* ------------------------------------------------ front end, open between AMP and FORCE
Xbias   vdd 0 iref idet en                                           pura_bias
Xcore   vdd 0 vref tin amp force sense sel_lo sel_hi iref            pura_core
Xrout   sense out 0                                                  pura_rout
Xdet    vdd 0 vref sense idet en auto sel_hi rst att rel             pura_det
Xctl    clk en auto range att rel sel_lo sel_hi range_act rst vdd 0  pura_ctl

Cw_iref   iref   0  10f    $ wire load, bias block to core
Cw_sense  sense  0  20f    $ wire load, core to output resistor

* ------------------------------------------------ loop probe
* Neither side of the break is a low impedance, so the loop gain combines
* a voltage and a current injection at the same operating point.
Vinj    force   amp     dc 0 ac 0
Iinj    0       amp     dc 0 ac 0

* ------------------------------------------------ peak EMF
* Carries the EMF of a 24 mVrms output peak into the control block.
Vpeak   peak    0       {emf_peak}

.control
set wr_singlescale
set wr_vecnames
save v(sel_lo) v(sel_hi) v(range_act) v(vdd) v(amp) v(force) v(peak) i(vinj) i(vcell)

op
let emf_neg = -v(peak)
set points = ( rest pos neg )
set emfs = ( 0 $&v(peak) $&emf_neg )

foreach k 1 2 3
  set point = $points[$k]
  alter vemf dc = $emfs[$k]

  op
  let icell_ua = -i(vcell)*1e6
  echo "icell_ua = $&icell_ua"
  wrdata cell_{$point}.dat i(vcell)
  if icell_ua < supply_dead_ua
    echo "$point: the supply current shows the reference in its zero-current state, no loop data"
    continue
  end

  * ------------------------------------------------ gate drives
  let sel_lo_v = v(sel_lo)
  let sel_hi_v = v(sel_hi)
  let range_act_v = v(range_act)
  let rail_v = v(vdd)
  echo "sel_lo_v = $&sel_lo_v"
  echo "sel_hi_v = $&sel_hi_v"
  echo "range_act_v = $&range_act_v"
  if abs(sel_hi_v - range_sel*rail_v) gt 0.1*rail_v | abs(range_act_v - range_sel*rail_v) gt 0.1*rail_v | abs(sel_lo_v - (1 - range_sel)*rail_v) gt 0.1*rail_v
    echo "the gate drives or RANGE_ACT disagree with RANGE: no figure is printed"
    quit
  end

  * voltage injection, return side AMP
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 100meg
  let tv = -v(amp)/v(force)
  set voltage_plot = $curplot

  * current injection, return current out of the OTA
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 100meg
  let ti = -(i(vinj) + 1)/i(vinj)
  let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  wrdata loop_{$point}.dat tloop
end
.endc
