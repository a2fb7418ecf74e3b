.. ---------------------------------------------------------------------------
.. design_notes.rst  Block figures behind the first-cut sizes
.. ---------------------------------------------------------------------------

PURA design notes
=================

These notes keep the block-level figures behind the sizes, each with the run
that made it. Sections 1 to 4 come from the schematic of the first circuit
(commit f49a91d), with junction areas and estimated wire loads, before the
resistors moved to characterised widths at the same values. Sections 5 to 7
come from the drawn and extracted core, and section 8 from the model.

1. Current reference
--------------------

pura_bias is a beta multiplier in weak inversion. XMN1 is eight times XMN2
and sits over a 61 kOhm res_high_po resistor in four strips. XMN1 is
cascoded, because its drain otherwise follows the supply. XMOUT mirrors the
branch current 2:1 into IREF. The start-up leg is a stack of eight long
pfet_01v8_lvt pull-ups whose gates sit on ngate, so it turns itself off once
the reference runs, with a kicker XMSK that pulls the mirror gates down.

The start-up figures below come from ``signoff sim signoff/pura.toml startup``
at each corner and ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_on_us, 1 us ramp
     - t_on_us, 1000 us ramp
     - Final IREF
   * - tt, 1.3 V, 27 C
     - 3.56
     - 0
     - 2.001 uA
   * - ss, 1.1 V, 0 C
     - 5.36
     - 0
     - 1.619 uA
   * - ff, 1.6 V, 70 C
     - 2.73
     - 0
     - 2.623 uA

With a 1000 us ramp the reference is inside 5% once VDD passes about 0.73 V
(0.79 V at ss), well before VDD reaches 95%, so t_on_us is 0. The reference
draws 2.5 uA at tt beside IREF, of which the running start-up leg takes
12 nA. A DC sweep of the supply from 1.1 to 1.6 V moves IREF by 2.0% at tt,
2.5% at ss and 1.6% at ff (scratch DC runs of pura_bias with the kit's
corner models).

Every bench of the front end judges the reference alive by the current
drawn from the fixture's cell source, -i(vcell), because a probe on XMOUT
is lost once pura_bias is simulated from its extraction, where devices are
renumbered. A live front end drew 41.7 to 54.2 uA at tt (the stab bench's
signal peaks and the noise bench at 0 and 70 C), 38.3 uA at ss and 63.3 uA
at ff in the runs of ``signoff sim`` on commit 565906b and c7ed336. A run
that draws under 10 uA prints no figure. This threshold stands once, as
``.csparam supply_dead_ua`` in ``benches/fixture.inc`` for the decks and as
``SUPPLY_DEAD_UA`` in ``pura/wrdata.py`` for the post steps, and a test
holds the two equal. The startup bench keeps reading IREF through its own
source, outside the IP.

2. Range gates
--------------

Every transmission gate is body-tied to its tap. The force gates are a
64/0.5 nfet_01v8_lvt with a 96/0.35 pfet_01v8_lvt, and the sense gates a
192/0.5 NMOS with a 256/0.35 PMOS. The table gives each on-gate's resistance
in Ohm at ss, 1.1 V, 0 C, from ``signoff sim signoff/pura.toml gates --corner
ss``. The 6 kOhm and 60 kOhm gates of each kind read the same without
mismatch.

.. list-table::
   :header-rows: 1

   * - Gate
     - VREF - 50 mV
     - VREF
     - VREF + 50 mV
     - Limit
   * - Force
     - 639.3
     - 647.5
     - 495.6
     - 1000
   * - Sense
     - 224.2
     - 236.8
     - 184.7
     - 300

A finer DC sweep at ss peaks between the printed points, at VREF - 25 mV,
with 676 Ohm (force) and 242 Ohm (sense). At tt the sense gate is 37.6 Ohm
at VREF, and the output source (sense gate and pura_rout) is 4.02 kOhm.

3. OTA
------

The OTA's figures below come from ``signoff sim signoff/pura.toml ota``, the
OTA opened at INN and loaded by pura_range, pura_rout, the coil (0.9 H) and
the load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.1 V, 0 C
     - ff, 1.6 V, 70 C
   * - Gain at 1 kHz, 6 kOhm range
     - 46.2 dB
     - 44.6 dB
     - 47.0 dB
   * - Gain at 1 kHz, 60 kOhm range
     - 55.3 dB
     - 53.4 dB
     - 56.3 dB
   * - GBW
     - 1.82 MHz
     - 1.41 MHz
     - 2.40 MHz
   * - Input noise at 100 Hz, 1 kHz, 10 kHz (nV/rtHz)
     - 35.5, 16.6, 14.2
     - 35.3, 16.7, 14.3
     - 36.6, 16.7, 14.2
   * - Supply current, IREF apart
     - 43.4 uA
     - 35.2 uA
     - 56.9 uA

The white floor is 14.2 nV/rtHz against the plan's 12 nV/rtHz, because the
pair's gm/Id tops out near 27 in this model and the loads add about
6.6 nV/rtHz. The flicker part meets the floor near 420 Hz. The gain is lower
than the plan's 400 to 800, because the lvt pair at L = 2 um has about 3 uS
of output conductance. This costs about 0.8% of transimpedance in the
6 kOhm range at tt, inside the 3% of zt_lo.

The nulling resistor is 15 kOhm, about 4/gm2, and the Miller capacitor
20 pF. The planned 1.5/gm2 with 24 pF left 50.6 deg at rest and 41.8 deg at
the negative peak at tt, because gm2 is only 260 uS and the long PMOS loads
put a mirror pole near 2 MHz. The higher resistor puts the zero near
0.7 MHz, ahead of both poles.

4. Loop stability
-----------------

The stab bench breaks the loop between AMP and FORCE by Tian's method. Its
probe was checked in a scratch deck on a loop whose gain is known in closed
form, where it agreed to 8e-9 from 1 Hz to 100 MHz. The worst margins of
the rest point and both peaks of a 24 mVrms output, from ``signoff sim
signoff/pura.toml stab`` at each corner, are below. Both coils give the same
margin to within 0.01 deg, and every point has one unity crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - 6 kOhm range
     - 60 kOhm range
   * - tt, 1.3 V, 27 C
     - 77.5 deg
     - 97.3 deg
   * - ss, 1.1 V, 0 C
     - 81.7 deg
     - 100.8 deg
   * - ff, 1.6 V, 70 C
     - 70.9 deg
     - 91.5 deg

The stab margin was compared once with the closed-loop response of pura,
V(OUT) over the coil current from 100 kHz to 5 MHz (scratch AC run at tt,
0.9 H). With the design as it stands the response falls monotonically, with
no peak, as an 81 deg margin predicts. With the nulling resistor bypassed
(the planted fault) the 6 kOhm range peaks 18.5 dB above its 1 kHz value at
1.05 MHz, where stab gives 6.9 deg at 1.0 MHz and the second-order estimate
1/(2 sin(PM/2)) predicts 18.3 dB.

5. Mismatch
-----------

The spreads below come from ``make mismatch`` (``python -m pura.mismatch``)
on commit 4551cb8, with 30 fixed-seed samples of the kit's mismatch models
for each condition. The ratio bench ran at ss and ff, the tia bench at ss,
1.1 V, 0 C. Both ran on the extracted core, with pura_bias and pura_rout
from their schematics. Both coils gave the same spread to the digits shown,
so each line covers both, except THD, which is given for 0.5 H.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - Range ratio
     - ss
     - 20.06 dB
     - 0.017 dB
     - 20.01 dB
     - 20.12 dB
   * - Range ratio
     - ff
     - 20.05 dB
     - 0.017 dB
     - 20.00 dB
     - 20.10 dB
   * - Transimpedance, 6 kOhm range
     - ss, 1.1 V, 0 C
     - 6.574 kOhm
     - 0.013 kOhm
     - 6.534 kOhm
     - 6.614 kOhm
   * - Transimpedance, 60 kOhm range
     - ss, 1.1 V, 0 C
     - 66.23 kOhm
     - 0.039 kOhm
     - 66.12 kOhm
     - 66.35 kOhm
   * - THD, 6 kOhm range
     - ss, 1.1 V, 0 C
     - 0.090%
     - 0.005%
     - 0.076%
     - 0.104%
   * - THD, 60 kOhm range
     - ss, 1.1 V, 0 C
     - 0.036%
     - 0.008%
     - 0.012%
     - 0.060%
   * - Output DC level, 6 kOhm range
     - ss, 1.1 V, 0 C
     - 0.27 mV
     - 1.07 mV
     - -2.9 mV
     - 3.5 mV
   * - Output DC level, 60 kOhm range
     - ss, 1.1 V, 0 C
     - 1.5 mV
     - 8.3 mV
     - -23.4 mV
     - 26.5 mV

The transimpedance at ss is 9.6% and 10.4% above nominal, because the
res_high_po strips are 10% high at the slow corner's high passives. The
spread of the ratio is 0.05 dB at 3 sigma against the 0.3 dB of the
specification. The 60 kOhm range's output stays within 27 mV of VREF at
3 sigma, inside the 70 mV that the offset budget allows. The same run on the
schematic before the core was drawn (commit 54272c6) gave the same ratio and
transimpedance spreads and a wider offset, 11.5 mV sigma in the 60 kOhm
range, because the schematic's quad devices were eight-finger instances with
one mismatch draw each, where the extraction gives every finger its own.

6. Layout
---------

The core is drawn by ``layout/core.py`` (``make gds``) and is 232.1 um by
322.3 um, 74 796 um2, from ``signoff run signoff/pura_core.toml`` on commit
696981c. The figure of the layout is ``doc/img/pura_core.png``. The MIM bank
of 42 units (7 columns by 6 rows) takes the upper 184 um. The device row
under it holds, from left to right, the OTA, the nulling resistor, the
string and the range gates, between two met3 channels with one track for
each net. Every block is wired below met3, so the channels reach the blocks'
pads through met4 stubs, and a net with pads on both edges of the row is
joined by a met4 riser over the OTA.

The layout gives the matching that the design needs:

- The string is one row of 22 strips at a 3.45 um pitch. The order is a
  dummy, R10A to R1A, R1B to R10B and a dummy, so every unit, and with it
  R1 and the whole string, has its centroid at the row's centre. The mid
  nodes are nested met1 arches over the upper heads and the taps nested
  arches under the lower heads, so no wire crosses a resistor body.
- The input quad is a 2 by 2 cross-coupled pair of rows (XM1A beside XM2A
  over XM2B beside XM1B), with dummy poly at the row ends. The loads XM3
  and XM4 are interdigitated by pairs. The bias, tail and sink devices are
  unit fingers of one mirror (4 um by 4 um) in two rows.
- The gates of the 60 kOhm range are a mirror copy of those of the 6 kOhm
  range. The NMOS of each range sit in an isolated p-well tied to its tap,
  both p-wells in one deep n-well whose ring is tied to VDD, and the PMOS of
  each range in an n-well tied to its tap.

The extraction holds 5.67 pF of wiring capacitance. The largest coupling to
the virtual ground is 29 fF from AMP, against the 30 pF of C_LO.

7. Range toggle
---------------

With the tone on, the output settles within 1% of full scale in 3 to 5 us
after the edge into the 6 kOhm range at every corner. After the edge into
the 60 kOhm range it takes 75 us at ss (0.5 H), from ``signoff sim
signoff/pura.toml toggle --corner ss`` on the extracted core (79 us on the
schematic). The loop itself settles in under 10 us. The rest is a 0.44 mV
exponential with the coil's L/R time constant (250 us for 0.5 H): the
OTA's input offset moves by about 15 uV between the ranges, because its
output rests at another level, and the coil's DC current follows it through
2 kOhm. The stretch limit is 200 us.

8. Model
--------

The model (``pura/model.py``) solves the small-signal circuit of the front
end at each frequency: the coil (L in series with 2 kOhm, 20 pF pad), the
OTA as a one-pole gain A(f) = A0 / (1 + j f A0 / GBW) with its input noise
e_n^2 = e_w^2 (1 + (f_c / f)^alpha), the string's impedance between TIN and
the selected tap with C_LO and C_HI, the force and sense gates as
resistances, pura_rout and the 50 kOhm || 5 pF load. Each noise source
(OTA, string, force gate, sense path, load) is carried to OUT through the
same nodal equations. Transimpedance is V(OUT) over the coil current, as in
the benches, so its error from the loop is -1/(1 + A) whatever the coil,
and the ratio budget comes out the same for every coil from 0.5 to 0.9 H.

The command bench ``model`` (``pura/blocks.py``) takes the parameters
from block simulations at the corner that signoff sets, through its header
and netlist. Every block simulation instantiates pura_core as that netlist
gives it, which is the core's extraction with capacitance, beside pura_bias
and pura_rout. Inner nodes of the core are never probed, and every figure
is read at the core's ports:

* ``benches/model/ota.sp``: one core a range, each with its own pura_bias,
  pura_rout, load and cell source. AMP is joined to FORCE as in the top
  level. The string closes the loop at DC, and a 1 F capacitor holds TIN at
  the test source above 1 Hz, so the OTA drives its range's string to AC
  ground as it does at the virtual ground. A0 is read at 10 Hz and GBW at
  100 kHz. The input noise density at 100 Hz, 1 kHz and 10 kHz gives e_w,
  f_c and alpha exactly.
* ``benches/model/network.sp``: four cores with TIN held at VREF and AMP
  left open. A test current into FORCE or SENSE gives each gate's
  resistance at VREF, the taps' resistances and, from the taps'
  impedances at 100 kHz, C_LO and C_HI with the string's own and the
  extracted wiring capacitance. pura_rout is measured alongside.
* ``benches/model/unit.sp``: 200 separate units of two half strips, with
  the device and geometry of the most common res_high_po strip in the
  netlist (the extracted sky130_fd_pr__res_high_po_2p85 at l = 27.2 um),
  under the kit's mismatch models with seed 17, give the unit's spread.
* ``benches/model/noise.sp``: .noise of the whole front end, in both ranges
  with both coils, for the comparison.

The comparison runs at the corner's own temperature and, at tt and ss,
also at 0 and 70 C, which are the conditions of the noise rows. At each of
those temperatures the block simulations are repeated, so the model is
always compared with parameters taken at its own temperature. The
model_noise figure is the worst error over every temperature, range and
coil. Every OTA and front-end run must draw over 10 uA from its cell
source, or the bench stops, because a dead reference would give the model
a silent OTA.

The OTA's gain in the 6 kOhm range is 117 to 134, well under the 200 that
the ota bench reads with the coil as the string's far end, because the
string here ends at a virtual ground. The model takes the lower figure,
which is the one the loop sees.

The table gives the parameters that the bench took at each corner's own
temperature, from ``signoff sim signoff/pura.toml model --corner tt,ss,ff``
on commit c7ed336, with pura_core extracted and pura_bias and pura_rout
from their schematics. Against the earlier fit to the schematics, the
extracted wiring adds about 1.7 pF to C_LO and 1.3 pF to C_HI and lowers
GBW in the 6 kOhm range by about 5%.

========================  ==========  ==========  ==========
Parameter                 tt          ss          ff
========================  ==========  ==========  ==========
A0, 6 kOhm range          130.2       117.2       134.0
A0, 60 kOhm range         604.9       488.0       661.6
GBW, 6 kOhm range         1.079 MHz   0.870 MHz   1.394 MHz
GBW, 60 kOhm range        1.649 MHz   1.273 MHz   2.180 MHz
e_w                       14.04 nV    14.22 nV    13.94 nV
f_c                       450 Hz      439 Hz      476 Hz
alpha                     1.125       1.111       1.139
unit                      6.483 kOhm  7.258 kOhm  5.681 kOhm
unit sigma                0.178%      0.178%      0.178%
force gate                109.5 Ohm   656.1 Ohm   50.0 Ohm
sense gate                37.9 Ohm    240.3 Ohm   17.1 Ohm
pura_rout                 3.986 kOhm  4.463 kOhm  3.493 kOhm
C_LO                      33.5 pF     36.9 pF     30.0 pF
C_HI                      23.3 pF     25.3 pF     21.2 pF
========================  ==========  ==========  ==========

The model's output noise from 100 Hz to 10 kHz is compared below with the
front end's own .noise on the extracted core, from the same runs. The worst
difference, 0.045 dB, is the figure of the model_noise row (limit 1 dB) at
every corner.

==========  =====  ==============  ==============  ==============  ==============  ==============  ==============
Range       Coil   tt, 27 C        tt, 0 C         tt, 70 C        ss, 0 C         ss, 70 C        ff, 70 C
==========  =====  ==============  ==============  ==============  ==============  ==============  ==============
6 kOhm      0.5 H  2.875 / 2.861   2.731 / 2.717   3.118 / 3.103   3.013 / 2.998   3.447 / 3.429   2.757 / 2.743
6 kOhm      0.9 H  2.542 / 2.529   2.416 / 2.404   2.751 / 2.738   2.638 / 2.625   3.007 / 2.992   2.467 / 2.454
60 kOhm     0.5 H  17.68 / 17.71   16.76 / 16.78   19.31 / 19.33   19.22 / 19.25   22.22 / 22.24   16.09 / 16.11
60 kOhm     0.9 H  14.13 / 14.15   13.41 / 13.44   15.39 / 15.41   15.33 / 15.36   17.64 / 17.67   12.92 / 12.94
==========  =====  ==============  ==============  ==============  ==============  ==============  ==============

Each cell gives transistors / model in uVrms.

The agreement is close by construction. The OTA's input noise is fitted
exactly through three points of the same core's .noise, and it carries 94
to 98% of the output noise power in the 60 kOhm range and 75 to 83% in the
6 kOhm range, so the comparison mostly checks the noise gain of the loop
with the coil, pad, string and shunt capacitors. The 1 dB row would still
pass a model that left out the string's noise altogether (at most 15% of
the power, 0.7 dB), and it cannot see an error that both sides share, such
as the kit's flicker model or the wiring resistance that a capacitance-only
extraction leaves out.

The range-ratio budget is the systematic error at 1 kHz plus 3 sigma of
the unit spread, from the same runs. With equal sense gates the systematic part is almost all
the loop's: the 6 kOhm range loses 1/A of its transimpedance against a
fifth of that in the 60 kOhm range, so the ratio reads high.

==============================  ==========  ==========  ==========
Term                            tt          ss          ff
==============================  ==========  ==========  ==========
loop gain                       0.0518 dB   0.0556 dB   0.0513 dB
switches                        0.0012 dB   0.0072 dB   0.0006 dB
systematic                      0.0531 dB   0.0628 dB   0.0519 dB
spread, 3 sigma                 0.0441 dB   0.0441 dB   0.0441 dB
budget (ratio_budget row)       0.097 dB    0.107 dB    0.096 dB
==============================  ==========  ==========  ==========

The systematic part agrees with the ratio bench on the extracted core,
which reads 20.052 to 20.063 dB over the corners. The budget leaves out
the sense gates' mismatch (about 0.005 dB), the offset's shift of the
gates' resistance between ranges, and gradients across the string, which
the common-centroid layout is there to cancel and which no simulation
here covers.

The model's planted fault (``tests/faults/short_mirror_loads.patch``)
<<<<<<< HEAD
=======
writes the OTA's mirror loads at 0.35 um in the schematic. A0 in the 6 kOhm
range falls to 15 to 30 and the budget reaches 0.34 dB at tt and 0.50 dB
at ff, while the front end, simulated on the drawn core, does not move, so
model_noise also misses by 9 to 10 dB. Two milder slips were tried first
and did not move a model figure past its limit: the 60 kOhm sense gate at
a tenth of its width gave a budget of 0.286 dB at ss and 0.05 to 0.07 dB
elsewhere, and the sink at the minimum length of 0.15 um cut the gain in
the 60 kOhm range to 255 to 333 while the 6 kOhm range kept 87 to 163, so
the two ranges' errors came closer and the budget fell to 0.080 dB at tt.

9. Drawn reference and output resistor
--------------------------------------

pura_bias is drawn by ``layout/bias.py`` and pura_rout by
``layout/rout.py`` (``make gds``). Both blocks are wired on li, met1 and
met2 only, and use met3 for their port pads alone, so the top cell can route
met3 and met4 over them. Both lie flat, with every resistor strip along x,
so that they share one strip under the core that is at most 36 um tall.

The reference is drawn as follows:

- The NMOS pair sits at the left. XMN1 is 16 fingers of 25/2 in two islands
  of eight on either side of XMN2 (two fingers), so the 1:8 pair is
  common-centroid along its row. XMC1 (two fingers of 25/1) and XMCB, drawn
  on its side, close the row. A substrate rail runs under the row and a tap
  strip over it, joined by a met1 link at the left edge.
- A channel right of the pair carries the met1 trunks of IREF, ngate,
  pgate, cgate and VDD, and every net leaves its devices on met2.
- XMP1, XMP2, XMP3 and XMOUT are 36 fingers of 4/8 in three rows of twelve.
  Each row holds three cells of two finger pairs, paired around their drain
  stripes, and the rows read XMOUT, XMP1, XMOUT, then XMP2, XMP3, XMP2, then
  XMOUT, XMP1, XMOUT. Every device has its centroid at the centre cell. The
  grid spans the block right of the channel over one n-well tap strip,
  which keeps the far edge of the top row 14.1 um from the tap.
- Under the grid, XMSD and XMSK stand on the rail next to the channel, and
  the start-up stack of eight 0.42/20 devices follows in eight rows of one,
  in the grid's n-well. Its gates share a met1 riser, and its kick end is
  the lower left stripe, beside XMSD's drain.
- The four strips of the 61 kOhm resistor (1.41 um by 65.32 um) lie along x
  in one rpm between two dummy strips of the same size, right of the stack,
  and are joined head to head in series. The dummies' heads are tied to the
  substrate taps under and over the row. rtop runs on met2 along the rail
  from XMN1's sources to R1's head.

The schematic gives each device its drawn finger count and junction areas
(a shared stripe split between its devices), holds the two dummy strips with
both ends on VSS, and has no estimated wire loads, because LVS refuses ideal
elements. Each start-up device now has both of its stripes to itself. The
output resistor is one strip of 2.85 um by 33.74 um between two dummies of
the same size, all three along x, with a substrate tap strip at their west
end. Each dummy's west head is tied to the tap and its heads are joined by
met1 along its body. As in pura_range, the dummies are res_high_po with
both ends on VSS.

Each port is a 2 by 2 um met3 pad with its pin shape and label, on the
cell's bounding box. The table gives the pads in um from each cell's lower
left corner, which is its origin.

=========  ======================  =====  =====  =========================
>>>>>>> bias2
Cell       Size                    Port   Edge   Pad
=========  ======================  =====  =====  =========================
pura_bias  153.685 x 29.01 um      VDD    south  (52.635, 0) (54.635, 2)
                                   VSS    south  (1.325, 0) (3.325, 2)
                                   IREF   north  (49.135, 27.01) (51.135, 29.01)
pura_rout  39.225 x 10.15 um       SENSE  north  (37.025, 8.15) (39.025, 10.15)
                                   OUT    west   (0, 3.75) (2, 5.75)
                                   VSS    south  (0, 0) (2, 2)
=========  ======================  =====  =====  =========================

pura_bias takes 4,458 um2 against an aim of 3,500 um2, and the test of that
aim is kept as an expected failure. The schematic's sizes set most of it:
the gates alone take 2,200 um2 (1,152 um2 of PMOS mirror at L = 8 um and
900 um2 of NMOS pair), and the resistor row is 70.7 um long. The mirror
grid sets the block's width, about 2 um more than the stack and the
resistor row under it need, and also its height, 1.7 um more than the
pair's. Both blocks fit the strip of the hard block (section 11 of the
architecture) at 29.01 um tall, against 70.8 um before they were laid flat.
pura_rout takes 398 um2, inside its aim of 400 um2.

The figures below come from ``signoff run signoff/pura_bias.toml`` and
``signoff run signoff/pura_rout.toml`` on commit 145acb0, each with SIGNOFF
PASS. Each row was simulated with its own block extracted with capacitance,
and the ac bench kept the other blocks schematic.

==========================  ===============================  ===============================
Check                       pura_bias                        pura_rout
==========================  ===============================  ===============================
DRC, KLayout and Magic      no violation                     no violation
LVS                         24 devices and 3 ports match     3 devices and 3 ports match
Wiring capacitance          547.8 fF                         5.3 fF
Row                         startup, 5.15 us worst (ss)      zt_lo, 5.953 kOhm (tt)
Planted fault               open_kick_via, caught            narrow_output_resistor, caught
==========================  ===============================  ===============================

The start-up row of the extracted reference reads as below, with the 1 us
supply ramp. With the 1000 us ramp t_on_us is 0 at every corner.

======  ==========  ========
Corner  IREF        t_on_us
======  ==========  ========
tt      1.995 uA    3.34 us
ss      1.602 uA    5.15 us
ff      2.638 uA    2.83 us
======  ==========  ========

The schematic starts in 4.54 us at ss (``signoff sim
signoff/pura_bias.toml startup --schematic --corner ss`` on the same
commit), so the drawn wiring adds about 0.6 us there. zt_lo reads 5.953 kOhm with both coils on the extracted output
resistor, the same as on the schematic.

With the via between the kick end of the start-up stack and the kick node
left out (``tests/faults/open_kick_via.patch``), the reference stays dead
at ss with both ramps (IREF near 14 pA), at tt it starts by leakage alone
after 85.5 us, and at ff after 6.60 us. With the output strip drawn at
1.41 um (``tests/faults/narrow_output_resistor.patch``), zt_lo falls to
5.537 kOhm.
=======
writes the OTA's mirror loads at 0.35 um in the schematic and draws them at
0.35 um in layout/core.py, so LVS accepts the faulty core. Run on a copy
with the patch applied (``signoff sim signoff/pura.toml model --corner
ff,tt,ss`` on commit c7ed336), A0 in the 6 kOhm range falls to 23 at tt and
the budget reaches 0.287 dB at tt and 0.495 dB at ff, so ratio_budget fails
at ss and ff. model_noise misses by 14 to 17 dB as well, because the
faulty OTA's flicker corner moves to about 12 kHz and its three-point fit
no longer describes the 60 kOhm range's noise. Two milder slips were tried
first, on the schematic, and did not move a model figure past its limit:
the 60 kOhm sense gate at a tenth of its width gave a budget of 0.286 dB at
ss and 0.05 to 0.07 dB elsewhere, and the sink at the minimum length of
0.15 um cut the gain in the 60 kOhm range to 255 to 333 while the 6 kOhm
range kept 87 to 163, so the two ranges' errors came closer and the budget
fell to 0.080 dB at tt.

9. Drawn reference and output resistor
--------------------------------------

pura_bias is drawn by ``layout/bias.py`` and pura_rout by
``layout/rout.py`` (``make gds``). Both blocks are wired on li, met1 and
met2 only, and use met3 for their port pads alone, so the top cell can route
met3 and met4 over them.

The reference is drawn as follows:

- The four strips of the 61 kOhm resistor (1.41 um by 65.32 um) stand side
  by side in one rpm between two dummy strips of the same size, and are
  joined head to head in series. The dummies' heads are tied to the
  substrate taps on both sides of the column.
- XMP1, XMP2, XMP3 and XMOUT are 18 fingers of 8/8, paired around their
  drain stripes, in a 3 by 3 array of finger pairs whose rows read XMOUT,
  XMP1, XMOUT, then XMP2, XMP3, XMP2, then XMOUT, XMP1, XMOUT. Every device
  has its centroid at the centre pair.
- XMN1 is 16 fingers of 25/2 in two islands of eight on either side of XMN2
  (two fingers), so the 1:8 pair is common-centroid along its row. XMC1 (two
  fingers of 25/1) and XMCB, drawn on its side, close the row.
- The start-up stack is eight 0.42/20 devices in four rows of two, in the
  mirror's n-well, with XMSD and XMSK beside it outside the well. XMSK sits
  directly over the drain of XMC1, which it shares.
- Every PMOS is pfet_01v8_lvt in one n-well tied to VDD by three tap strips,
  and every NMOS row has a substrate tap on both sides.
- A channel between the resistor column and the devices carries the met1
  trunks of VDD, pgate, ngate, cgate and IREF, and every net leaves the
  devices on met2.

The schematic gives each device its drawn finger count and junction areas
(a shared stripe split between its devices), holds the two dummy strips with
both ends on VSS, and has lost its estimated wire loads, because LVS refuses
ideal elements. The output resistor is one strip of 2.85 um by 33.74 um
between two dummies of the same size, over a substrate tap strip. As in
pura_range, the dummies are res_high_po with both ends on VSS.

Each port is a 2 by 2 um met3 pad with its pin shape and label, on the
cell's bounding box. The table gives the pads in um from each cell's lower
left corner, which is its origin.

=========  ======================  =====  =====  ==================