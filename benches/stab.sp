PURA stab: loop gain between AMP and FORCE by Tian's method
* ----------------------------------------------------------------------------
* stab.sp  Loop gain at rest and at both signal peaks
* ----------------------------------------------------------------------------

.include fixture.inc

.param range_hi=0 lcoil=0.9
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
Xbias   vdd 0 iref                                    pura_bias
Xcore   vdd 0 vref tin amp force sense range iref     pura_core
Xrout   sense out 0                                   pura_rout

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
save v(amp) v(force) v(peak) i(vinj) i(vcell)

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
