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

The core is drawn by ``layout/core.py`` (``make gds``), with the kit's
primitives in ``layout/kit.py``, and its picture is
``doc/img/pura_core.png``. Every figure of this section comes from commit
b9baa3a: sizes from the script, capacitance from ``signoff extract
signoff/pura_core.toml`` (capacitance only), and the front end's rows from
``signoff sim signoff/pura.toml`` on that extraction, with pura_bias and
pura_rout from their schematics.

6.1 Floorplan
~~~~~~~~~~~~~

The whole hard block (bias, core, output resistor, top wiring and pins) must
fit 0.06 mm2, so the core was planned before it was drawn again. The MIM
bank is the largest item. cap_mim_m3_2 is stacked over cap_mim_m3_1 at every
position, and the kit models both with the same capacitance per area
(camimc and cpmimc) and the same edge bias, so one stacked position of two
28.72 um units holds exactly two of the old units. The 42 units become 21
positions in 7 columns by 3 rows, with the Miller capacitor in the middle
two columns over the OTA's output and the nulling resistor, C_HI in the two
columns to the west and C_LO in the three to the east, over the string.

Every block is wired below met3, so the tracks between blocks run on met3
over the blocks and their stubs on met4, in one band of tracks between the
range gates and the string. No channel is drawn beside the device row. The
sum below is the plan, with the blocks at their sizes before the core was
drawn again.

.. list-table:: Floorplan sum of the hard block
   :header-rows: 1

   * - Item
     - Size (um)
     - Area (um2)
   * - MIM bank, 21 stacked positions
     - 211.4 x 95.0
     - 20 090
   * - OTA
     - 97.2 x 102.8
     - 9 995
   * - Nulling resistor
     - 4.3 x 68.6
     - 295
   * - String
     - 78.6 x 51.3
     - 4 030
   * - Range gates
     - 40.0 x 44.8
     - 1 790
   * - Track band, pins and gaps inside the core
     - 
     - 6 800
   * - Core bounding box
     - 211.4 x 203.4
     - 43 000
   * - Bias, output resistor, top wiring and pins
     - 
     - 4 000
   * - Strip of 30 um under the core for the top
     - 211.4 x 30
     - 6 340
   * - Hard block, with the strip
     - 211.4 x 233.4
     - 49 340

The bias block, the output resistor and their wiring (4 000 um2) fit in the
strip, so the last row is the hard block's outline. The plan leaves about
10 600 um2 of the 60 000 um2 for the string's wider arches, the top's own
wiring and any growth of the bias block.

The drawn core is 211.4 um by 206.2 um (43 594 um2, from ``python3
layout/core.py build/gds/pura_core.gds`` on commit b9baa3a), 2.8 um taller
than the plan because the OTA's own input track (section 6.5) was added to
the band. With the 30 um strip under it, the hard block's outline is
211.4 um by 236.2 um, about 49 900 um2.

6.2 Placement
~~~~~~~~~~~~~

The device row stands on the core's south edge. The OTA is at the west, the
nulling resistor beside its east edge with its stage1 head level with the
OTA's stage1 pad, and the range gates under the string at the east. Both the
string and the gates are drawn mirrored, so T10 lies to the west, and the
gates are shifted so that the string's T1 terminal lies exactly over
theirs. The bank lies over the whole row. The table gives each block's
outline in core coordinates.

.. list-table:: Block outlines (um)
   :header-rows: 1

   * - Block
     - Lower left
     - Upper right
   * - OTA (pura_core_ota)
     - 0, 0
     - 97.24, 102.75
   * - Nulling resistor (pura_core_rz)
     - 101.24, 22.95
     - 105.54, 91.51
   * - Range gates (pura_core_gates)
     - 109.59, 0
     - 149.59, 44.78
   * - String (pura_core_string)
     - 109.54, 59.51
     - 188.09, 110.82
   * - MIM bank (pura_core_mim)
     - 0, 111.12
     - 211.44, 206.18

Every block is wired below met3. The nets between blocks run on met3 tracks
in one band between the gates and the string (y = 45.3 to 59.3 um) and reach
the pads on met4 risers, which the script checks for spacing as it draws
them. From the bottom up the band holds FORCE, SENSE, VSS, TIN, INN, VSS and
T10, so the virtual ground runs between two VSS tracks. TIN, stage1 and AMP
leave the OTA on its east edge, and AMP rises straight from there into the
Miller capacitor, so outside the OTA no AMP wire runs beside TIN. C_HI's two tabs drop over
the OTA's west half, where TIN reaches its western port.

6.3 Ports
~~~~~~~~~

Every port is a met3 rectangle with a met3 pin shape (70/16) and a met3
label (70/5), touching the outline on the edge that the top cell wires to.
The table gives the pin boxes in core coordinates.

.. list-table:: Port pins (um)
   :header-rows: 1

   * - Port
     - Edge
     - Lower left
     - Upper right
   * - TIN
     - west
     - 0, 50.825
     - 2.000, 52.825
   * - VREF
     - west
     - 0, 10.000
     - 2.000, 12.000
   * - SENSE
     - south
     - 0, 0
     - 2.000, 2.000
   * - IREF
     - south
     - 2.400, 0
     - 4.400, 2.000
   * - VSS
     - south
     - 5.400, 0
     - 7.400, 2.000
   * - AMP
     - south
     - 95.240, 0
     - 97.240, 2.000
   * - FORCE
     - south
     - 97.740, 0
     - 99.740, 2.000
   * - VDD
     - south
     - 127.240, 0
     - 129.440, 2.000
   * - RANGE
     - east
     - 209.440, 2.400
     - 211.440, 4.400

AMP and FORCE are 0.5 um apart, so the top joins them with one met3 strap.
The MIM bank's outline, from (0, 111.115) to (211.440, 206.175), is where
the abstract must put met5 under OBS.

6.4 MIM bank
~~~~~~~~~~~~

Each of the 21 positions is a 28.72 um cap_mim_m3_1 with a cap_mim_m3_2 of
the same size on the same footprint. One met3 plate and one met4 plate cover
each group of units. A met5 strap runs up each column from the units' met5
plates to a met4 island past the top row, 1.5 um from capm2, where via4 and
via3 join it to the group's met3 plate. Units on one plate are 1.5 um apart,
so their met5 plates keep the 1.6 um of m5.2, and groups are 2.0 um apart.
Magic's own cap_mim_m3_1 brings its bottom plate up to a met4 strap, which
under a stacked unit would short to the middle met4, so the bottom plates
leave the bank on met3 and go to met4 through via3 1.5 um below capm2.

The table gives the groups from west to east. The kit models both devices
with the same capacitance per area and edge, so each capacitor keeps its
value exactly.

.. list-table:: Stacked groups
   :header-rows: 1

   * - Capacitor
     - Columns
     - met3 and met5
     - met4
     - Units
   * - C_HI, 20 pF
     - 2
     - T10
     - TIN
     - XC_HI1 (m3_1) and XC_HI2 (m3_2), 6 each
   * - XCC, 20 pF
     - 2
     - AMP
     - nz
     - XCC1 (m3_1) and XCC2 (m3_2), 6 each
   * - C_LO, 30 pF
     - 3
     - T1
     - TIN
     - XC_LO1 (m3_1) and XC_LO2 (m3_2), 9 each

TIN and nz are the middle plates, so each lies between two plates of a
driven node and is shielded from whatever the integrator routes on met5.

6.5 Matching and wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout gives the matching that the design needs:

- The string is one row of 22 strips at a 3.45 um pitch. The order is a
  dummy, R10A to R1A, R1B to R10B and a dummy, so every unit, and with it
  R1 and the whole string, has its centroid at the row's centre. The mid
  nodes are nested met1 arches over the upper heads and the taps nested
  arches under the lower heads, so no wire crosses a resistor body.
- The input quad is a 2 by 2 cross-coupled pair of rows, with dummy poly at
  the row ends. The loads XM3 and XM4 are interdigitated by pairs. The bias,
  tail and sink devices are unit fingers of one mirror in two rows.
- The gates of the 60 kOhm range are a mirror copy of those of the 6 kOhm
  range, each range's NMOS in an isolated p-well and its PMOS in an n-well,
  both tied to its tap.

Each range is sensed where no force current flows. The sense fingers'
sources in each gate row meet on a met3 bus of their own and leave on their
own pad (T1S, T10S). The strip between the last force finger and the first
sense finger stays with the force side. In the string each tap has a sense
point just above its force terminal, where a met2 branch leaves for the
sense terminal, and the OTA's input reaches R1A's head on its own INN track,
apart from the TIN track that carries the coil's current.

The wire from TIN to each sense point is drawn in the ratio of the units.
The 60 kOhm path crosses nineteen arches of 0.5 um met1, about 1 681
squares. The 6 kOhm path crosses the first arch and part of the T1 arch,
then a met2 spur of 0.3 um that leaves the T1 arch towards T1's force
terminal and is only in the 6 kOhm path. The script sets the spur's length
so that the 6 kOhm path holds a tenth of the 60 kOhm path's squares, and
``tests/test_layout.py`` sums the squares of the drawn pieces again.

.. list-table:: Wire from TIN to the sense point (string only)
   :header-rows: 1

   * - Path
     - Squares
     - At 0.125 Ohm per square
   * - 6 kOhm, to T1's sense point
     - 168.1
     - 21.0 Ohm
   * - 60 kOhm, to T10's sense point
     - 1 681.1
     - 210.1 Ohm

The extraction with wire resistance was run once, outside CI, from a scratch
copy of the configuration with parasitics "rc" and no faults::

    mkdir -p build/rc
    sed 's/^parasitics = "c"/parasitics = "rc"/' signoff/pura_core.toml \
        | sed '/^\[\[fault\]\]/,$d' > build/rc/pura_core.toml
    signoff sim build/rc/pura_core.toml ratio --corner tt --out build/rc/ratio_tt

It took 36 s. The table compares it with the capacitance-only extraction at
tt, for this core and for the core before it (commit 738d41f, run the same
way). Both coils give the same figures.

.. list-table:: Range ratio at tt with and without wire resistance
   :header-rows: 1

   * - Core
     - Parasitics
     - zt_lo (Ohm)
     - zt_hi (Ohm)
     - ratio_db
   * - b9baa3a
     - c
     - 5 953.2
     - 59 896
     - 20.053
   * - b9baa3a
     - rc
     - 5 985.6
     - 60 164
     - 20.044
   * - 738d41f
     - c
     - 5 953.2
     - 59 896
     - 20.053
   * - 738d41f
     - rc
     - 5 985.1
     - 60 192
     - 20.049

The wire now moves the ratio by -0.009 dB. The old core's -0.004 dB was a
cancellation: its 60 kOhm path carried about 220 Ohm of arches against
3 Ohm, which was offset by the 8 to 10 Ohm of force path that each range's
sense gate then shared. What remains here has not been traced further. It
equals about 6 Ohm in series with both ranges.

6.6 Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance-only extraction holds 5.24 pF of wiring capacitance
(pura_core.wiring_fF of ``signoff run signoff/pura_core.toml``), against
5.67 pF in the core before it. The table gives every coupling to the virtual
ground above 1 fF, TIN and INN being one net, with the same figure for the
core of commit 738d41f extracted the same way. The couplings to T1 and T10
are the fringe of C_LO's and C_HI's plates, and those to the mirror and tail
nodes belong to the input pair's own gate wiring inside the OTA.

.. list-table:: Coupling to TIN (fF)
   :header-rows: 1

   * - Node
     - b9baa3a
     - 738d41f
   * - T1
     - 1 246.9
     - 1 324.0
   * - T10
     - 823.7
     - 881.0
   * - VSS
     - 89.4
     - 79.0
   * - Mirror node (OTA)
     - 67.7
     - 61.1
   * - Tail (OTA)
     - 64.0
     - 62.7
   * - nz
     - 7.8
     - 6.6
   * - stage1
     - 4.5
     - 4.7
   * - VREF
     - 3.9
     - 2.6
   * - AMP
     - 2.5
     - 28.9
   * - VDD
     - 2.0
     - 2.5
   * - SENSE
     - 1.6
     - 0.0

Apart from the shunt capacitors' plates and the input pair's own nodes, the
largest coupling to TIN is 7.8 fF from nz, small against the 20 pF of XCC.
The coupling from AMP has fallen from 28.9 fF to 2.5 fF.

6.7 Front end on the new extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The key rows were run once each on the extraction of commit b9baa3a, at the
corner where each is hardest. The table gives the commands and the worst
figure over both coils.

.. list-table:: Key rows, extracted core
   :header-rows: 1

   * - Command (``signoff sim signoff/pura.toml ...``)
     - Row
     - Figure
     - Limit
   * - ``stab --corner ff``
     - phase_margin
     - 70.2 deg (6 kOhm, 0.9 H)
     - at least 55 deg
   * - ``stab --corner ss``
     - phase_margin
     - 80.5 deg (6 kOhm, 0.9 H)
     - at least 55 deg
   * - ``ac --corner ss``
     - flatness
     - 0.043 dB (60 kOhm, 0.5 H)
     - at most 0.5 dB
   * - ``ratio --corner tt``
     - range_ratio
     - 20.053 dB
     - 19.7 to 20.3 dB
   * - ``ratio --corner tt``
     - range_ratio_mismatch
     - 19.991 to 20.114 dB at 3 sigma
     - 19.7 to 20.3 dB
   * - ``noise --corner ss --at temp=70 --at range_hi=1``
     - noise_hi
     - 22.2 uVrms (0.5 H)
     - at most 35 uVrms

The core before it gave 69.9 deg at ff and 22.2 uVrms at the same points,
so the phase margin moved by 0.3 deg and the noise not at all.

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

10. Hard block
--------------

The top cell pura is drawn by ``layout/pura.py`` (``make gds``), which reads
the three leaf GDS into one layout, places them, draws the wires between
them and the pins, and writes the LEF abstract build/lef/pura.lef from its
own pin boxes. Every leaf keeps its ports as met3 pads on its own edge, so
the top needs no knowledge of the leaves beyond their pads.

The core sits on top, with its west edge on the block's west edge. Under it
a strip 29 um tall holds pura_rout at the west edge (OUT on the block's
edge) and pura_bias beside it. Between the strip and the core runs a channel
of four met3 tracks, from the strip upwards SENSE, IREF, VDD and VSS, each
joined to its pads by met4 risers over a met3 stub. A core pad's riser spans
every track above its own, so a core net whose pad lies over a leaf's pad of
another net takes the higher track, and the script refuses any met3 or met4
of two nets closer than 0.4 um. AMP and FORCE, which are 0.5 um apart on the
core's south edge, are joined by one met3 strap under them. VSS and VDD run
as met3 rails along the south edge, fed by the leaves' own pads and by two
met4 drops from the channel east of the strip.

The pins are listed below. TIN and VREF are the core's own pads and OUT the
output resistor's, all on the west edge, and RANGE is the core's pad on the
east edge, away from them.

=====  =====  ======  ======================================
Pin    Metal  Edge    Box (um)
=====  =====  ======  ======================================
TIN    met3   west    (0, 104.335) to (2, 106.335)
VREF   met3   west    (0, 63.510) to (2, 65.510)
OUT    met3   west    (0, 12.750) to (2, 14.750)
RANGE  met3   east    (209.440, 55.910) to (211.440, 57.910)
VSS    met3   south   (0, 0) to (211.440, 2.500)
VDD    met4   south   (207.440, 0) to (209.940, 2.500)
=====  =====  ======  ======================================

The LEF is of CLASS BLOCK. It covers li1 and met1 to met4 with obstructions
over the whole block less the pin shapes, and met5 over the MIM bank, whose
stacked units put TIN on the middle met4 between plates of T1 or T10. The
Verilog view verilog/pura.v is an empty module with the pins in the
subcircuit's order, for the integrator's netlist.

The block is 211.44 um by 259.69 um, 54,908 um2, against the 0.06 mm2 of the
architecture, section 11. The floorplan sum of section 6.1 planned 49,340
um2 with a 30 um strip; the channel and rails add 24.5 um of height. The
figures below come from ``signoff run signoff/pura_top.toml`` in ``make
check`` on commit bf0396b, with SIGNOFF PASS.

==========================  ==============================================
Check                       Result
==========================  ==============================================
DRC, KLayout and Magic      no violation
LVS, flat                   78 devices and 6 ports match
Wiring capacitance          5,854 fF (5,236 fF in the core alone)
LEF                         6 pins on their nets' metal, no metal outside
                            a PIN or OBS
Area goal                   54,908 um2, at most 60,000 um2
noise_hi, flat extraction   22.2 uVrms worst, at ss, 70 C, 0.5 H
Planted fault               open_iref_wire, caught by LVS
==========================  ==============================================

The schematic pura.spice has lost its estimated wire loads, because the top
is now drawn. The front end's configuration still simulates the three leaves
from their own extractions, joined by that schematic, so the top's own
wiring (about 65 fF, the flat extraction's 5,854 fF less the leaves' 5,789
fF) enters only the flat extraction of pura_top.toml, whose worst noise_hi
is the front end's own, 22.245 uVrms.

11. Controller
--------------

pura_ctl selects the range in automatic mode. It is synthesisable
SystemVerilog (``rtl/pura_ctl.sv``), hardened by the OpenROAD flow on
sky130_fd_sc_hd by ``make ctl``, and its schematic is the flow's final
netlist written as SPICE on the kit's cells. ``make gds`` builds it, so
``make check`` does too.

11.1 Logic
~~~~~~~~~~

CLK and AUTO each enter one NAND whose other input is EN, so a pin left
floating in power-down draws no current and the clock tree stops. Both gates
sit in a module of their own that keeps its hierarchy through synthesis,
and the flow puts no buffer on any pin. EN low resets every register at once,
and its release is synchronised by two flip-flops. SEL and RANGE_ACT each
have their own gates, ``EN & (AUTO & EN ? range register : RANGE)``, so the
manual path holds no flip-flop and works with CLK held.

The registers are listed below. They are 26 flip-flops in all.

=================  ====  ===============  ==============================================
Register           Bits  In power-down    Function
=================  ====  ===============  ==============================================
enable_sync        2     0, from EN       releases the reset at the second edge after EN
auto_sync          2     0                AUTO, synchronised: automatic mode
range_sync         2     0                RANGE, synchronised: followed in manual mode
attack_capture     1     set by ATT only  holds an ATT pulse until the next edge
attack_sync        1     0                ATT's synchroniser, one stage
release_capture    1     set by REL only  holds a REL pulse until the next edge
release_sync       2     0                REL's synchroniser
range_state        1     0 (6 kOhm)       range register
detector_reset     1     1                RST
hold_count         13    0                RST's 4 cycles after a switch, then the hold
=================  ====  ===============  ==============================================

A comparator pulse sets its capture at once, and the next clock edge clears
it, so a pulse of any length is seen. The set is masked while RST is high,
so a peak of the detector's own transient cannot be stored and act after the
reset. The attack's synchroniser is one stage deep: the range then moves at
the second edge after the peak, within the three cycles allowed at every
phase, and the stage has a whole period (30.5 us) to settle before the range
register samples it. With a second stage, as REL has, a peak just before an
edge would act only after three full cycles (the planted fault of section
11.3).

The table gives the edge at which the controller acts, counting the first
rising edge after the pin's change as edge 1. A change that coincides with
an edge may be taken one edge earlier.

=================================  ==========  ============================================
Event                              Edge        Result
=================================  ==========  ============================================
EN rises                           6           RST falls; the 6 kOhm range throughout
RANGE changes, AUTO low            at once, 3  SEL follows at once; range register and RST at 3
AUTO rises                         3           automatic from edge 3; no step
AUTO falls                         at once, 3  SEL follows RANGE at once; register at 3
ATT, 60 kOhm range                 2           6 kOhm range and RST
REL, 6 kOhm range                  3           the hold count restarts
no REL for 8192 edges              8192        60 kOhm range and RST
=================================  ==========  ============================================

RST stays high for exactly 4 cycles (122 us) from each switch, and the
count starts when it falls. EN rising while CLK is high gives the gated clock
its own rising edge, so RST may then fall at edge 5. When EN rises with AUTO
and RANGE high, SEL and RANGE_ACT can pulse high for a few gate delays before
the gated AUTO takes the select. The front end is still waking then, and the
testbench accepts a change within 50 ns of EN.

11.2 Flow
~~~~~~~~~

The flow's settings (``flow/config.mk``, ``constraint.sdc``, ``pdn.tcl``)
are listed below.

=======================  ==================================================
Setting                  Value
=======================  ==================================================
Synthesis Liberty        ss_n40C_1v28
Repair corners           slow (ss_n40C_1v28) and fast (ff_n40C_1v95)
Clock                    CLK, 30 517.578 ns, 5% derate early and late
Pins                     all inputs and outputs asynchronous (false paths)
Routing                  met1 to met3
Power grid               met1 rails fed by a met2 and met3 ring in the margin
Clock tree               clkbuf_2
Hold margin              0.1 ns
=======================  ==================================================

The figures below come from ``make ctl`` and ``signoff sim
signoff/pura.toml ctl_flow`` (``python3 -m pura.flow``, which reads the
run's 6_final.odb and 6_final.spef through OpenROAD) on commit 17cbb1d.

=========================  =============================================
Figure                     Value
=========================  =============================================
Setup slack, slow / fast   30 491.6 / 30 515.5 ns
Hold slack, slow / fast    1.86 / 0.20 ns
Route violations           0 (the router's own check on 6_final.odb)
Cell area                  1 356 um2
Die                        68.09 um by 68.09 um (4 636 um2)
Cells                      132 with devices, 46 taps, 322 fills
Flip-flops                 26 (23 dfrtp_1, 3 dfstp_1)
Run time                   164 s on 2 cores (124 s of steps)
=========================  =============================================

The CLK and AUTO pins each reach one nand2_1 with EN, and the flow bench
counts any other load as a failure (row ctl_pin_gates).

11.3 Testbench
~~~~~~~~~~~~~~

``tests/ctl/pura_ctl_tb.sv`` drives the pins alone, so the same testbench
runs on the RTL and on the flow's 6_final.v with the kit's functional cell
models (``tests/ctl/simulate.sh rtl`` or ``gates``, benches ctl_rtl and
ctl_gates). It prints each failure and ``failures = N``, and any unknown
output after the reset is a failure. Every phase sweep moves its pin over 64
steps of one clock period, step 0 being the rising edge itself. The table
lists what it checks.

===============================  ==========================================================
Test                             Checks
===============================  ==========================================================
Reset                            no X on any output, SEL low and RST high with EN low
Power-up and whole count         6 kOhm range after EN, RST falls at edge 6, no release at
                                 8191 cycles, release at 8192, REL during RST ignored
Attack, 64 phases                5 us ATT: SEL falls at edge 2 (1 or 2 at step 0), within
                                 3 cycles, RST exactly 4 cycles
ATT and REL during RST           pulses in each cycle of RST, from the switching edge on,
                                 change nothing; the count after them is exact
REL at the last cycle, 64 phases a REL before edge E - 2 restarts the count that would
                                 release at E, the next release exactly 8192 edges later;
                                 one cycle later is too late
AUTO, 64 phases                  no step on entering automatic mode, RANGE at once on
                                 leaving it, range register and RST at edge 3
RANGE, 64 phases                 SEL within 50 ns, range register and RST at edge 3
EN release, 64 phases            RST at least 4 cycles, falling at edge 5 or 6, 6 kOhm
CLK held low and high            SEL and RANGE_ACT follow RANGE, AUTO and EN within 50 ns
Always                           RANGE_ACT equals SEL 50 ns after any change
===============================  ==========================================================

The runs of ``signoff sim signoff/pura.toml ctl_rtl`` and ``ctl_gates`` on
commit 054020c gave the figures below, the last in a copy of that commit
with the planted fault applied; each time is that of the whole command.

===========================  =========  ==========  ========
Run                          Cycles     Failures    CPU
===========================  =========  ==========  ========
RTL                          561 426    0           9.8 s
Final netlist, unit delays   561 426    0           19.3 s
RTL with ctl_attack_late     561 490    135         8.0 s
===========================  =========  ==========  ========

Six mutants of the RTL, each made by hand in a copy of commit 17cbb1d and
run once, failed as the table shows.

====================================  ========
Mutant                                Failures
====================================  ========
Release after 8191 edges              77
ATT set not masked by RST             8
REL set not masked by RST             6
REL through one synchroniser stage    6
RST of 3 cycles                       363
ATT sampled without its capture       258
====================================  ========

The planted fault ``tests/faults/ctl_attack_late.patch`` gives the attack a
second synchroniser stage, and the row ctl_function catches it.

11.4 Netlist for simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ORFS's 6_final.v leaves out physical-only cells, so ``flow/write_netlist.tcl``
writes the netlist again from 6_final.odb with supplies and every cell, and
``python3 -m pura.ctl_netlist`` turns it into ``build/ctl/pura_ctl.spice``,
one ``.subckt pura_ctl CLK EN AUTO RANGE ATT REL SEL RANGE_ACT RST VPWR
VGND`` on the kit's cell subcircuits. The run placed no decap cell, and its
46 tap and 322 fill cells hold no device in the kit's SPICE, so 132 cells
remain. The netlist does not include the kit's cell subcircuits: signoff
finds every sky130_fd_sc_hd cell that a deck reaches and supplies its
subcircuit from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice``, as
its runs of ctl_edges and ctl_tran report. The same command writes, from the
same run, each input's capacitance (the cells' input pins at tt from the
kit's Liberty plus the routed wire) and the bench-only loads of the hold
counter.

The benches start the hold counter near its end without any switch in the
product. Each of its 13 flip-flops has a D net that loads that flip-flop
alone, and the generator refuses any other. In the event model the wrapper
forces those nets while its bench-only LOAD input is high; on transistors a
switch of 50 Ohm from each net to its rail overrides the driving gate. An
edge under LOAD loads 8176, and the release follows 16 edges later.

The pins' capacitance from that run is given below.

=====  ======  ======  ======  ======  ======
CLK    EN      AUTO    RANGE   ATT     REL
=====  ======  ======  ======  ======  ======
7.9 f  23.0 f  3.4 f   10.0 f  4.0 f   3.5 f
=====  ======  ======  ======  ======  ======

11.5 Event model
~~~~~~~~~~~~~~~~

``benches/ctl_event.inc`` defines ``pura_ctl_event`` with the pins of
pura_ctl, for the front end's benches, and ``pura_ctl_event_load`` with the
bench-only LOAD pin. The final netlist runs in Icarus through d_cosim
(``simulation = "ivlng"``), compiled by ``make ctl`` with the kit's
functional cell models and a unit delay of 1 ns a cell, behind
``benches/ctl_cosim.v``, which has one input and one output vector. Each
input is an adc_bridge at half of VPWR with the pin's capacitance, and each
output a dac_bridge ramp scaled to VPWR. The ramps are the 10 to 90% edges of
the output cells into 20 fF on the kit's transistors, from ``signoff sim
signoff/pura.toml ctl_edges`` at each corner with the deck and netlist of
commit 17cbb1d, each input switched in 1 ns through 1 kOhm. The table gives
them in ns.

======  ========  ========  ========  ========  ========  ========
Corner  SEL rise  SEL fall  ACT rise  ACT fall  RST rise  RST fall
======  ========  ========  ========  ========  ========  ========
tt      0.880     0.192     0.880     0.192     0.918     0.281
ss      5.896     0.639     5.896     0.639     5.708     0.652
ff      0.360     0.126     0.360     0.126     0.443     0.175
======  ========  ========  ========  ========  ========  ========

``benches/ctl_event.sp`` drives the model through 1 kOhm from the host's
sources, with CLK at 32.768 kHz, over 70 cycles: EN rising, a load of the
counter and its release, a 5 us ATT and its attack, a REL that restarts a
loaded count, AUTO falling and RANGE rising. It compares the ten switches
with the edges at which the RTL makes them and prints ``failures``. On
commit 17cbb1d at tt (``signoff sim signoff/pura.toml ctl_event --corner
tt``) every switch came within 100 ns after its edge, failures = 0, and
ngspice took 1.6 s for 2.14 ms (2.4 s of CPU for the whole command).

11.6 Netlist on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/ctl_tran.sp`` runs the final netlist alone on the kit's
transistors with CLK at 32.768 kHz for 56 cycles. EN's release, RANGE
in manual mode, AUTO rising, a 5 us ATT and its attack, a REL that restarts a
loaded count, and a second load with the count's last 16 cycles and its
release each exercise their synchroniser or path. The bench compares 13
switches with the edges at which the RTL makes them, checks that AUTO
rising leaves SEL high, and prints ``failures`` and the supply current
while the counter counts (edges 35 to 49). Its row, ctl_transistors, is
held at ss, 1.1 V, 0 C. The runs below are ``signoff sim signoff/pura.toml
ctl_tran --corner CORNER`` with the deck of commit 17cbb1d (the project's
reltol of 1e-4) unless the table names another setting; the CPU time is that
of the whole command.

=======================  =======================  ========  ========  ========
Corner                   Setting                  Failures  Current   CPU
=======================  =======================  ========  ========  ========
ss, 1.1 V, 0 C           reltol 1e-4              0         11.9 nA   847 s
ss, 1.1 V, 0 C           reltol 1e-5              0         12.0 nA   1 835 s
ss, 1.1 V, 0 C           chgtol 1e-16 C           0         12.0 nA   2 565 s
ss, 1.1 V, 0 C           reltol 1e-3              5         not read  473 s
tt, 1.3 V, 27 C          reltol 1e-4              6         14.6 nA   806 s
ff, 1.6 V, 70 C          reltol 1e-4              11        19.9 nA   660 s
ff, 1.6 V, 70 C          reltol 1e-5              7         23.4 nA   1 636 s
ff, 1.6 V, 70 C          chgtol 1e-16 C           7         24.1 nA   2 159 s
=======================  =======================  ========  ========  ========

At ss the final netlist makes every switch at the RTL's edge, within
100 ns. At tt and ff it does not, and the failures move with the
integration setting: after EN, RST fell one edge early in one ff run and
one edge late in another, and three runs lost RST at the attack while SEL
fell at the right edge. A saved run at ff showed a synchroniser's output
rising while CLK fell and the flip-flop's own clock pin still stood high,
which no latch does. The supply dips by at most 22 mV at an edge, the flow's
hold slack is 0.20 ns at the faster ff_n40C_1v95 Liberty, and the final
netlist passes the whole testbench on the kit's cell models. The
disagreement is therefore taken to lie in the integration of the cells'
latch nodes, but it is not resolved, and no row rests on tt or ff.

The current holds the clock of the 26 flip-flops, the counting logic and
the leakage of 132 cells, against the 0.5 uA that the architecture allows
the controller. A clocked run on transistors costs about 15 minutes of CPU
for 56 cycles at ss, so the modes' rows use the event model.

11.7 Not run
~~~~~~~~~~~~

A whole ``signoff run`` was not run on this branch, because the front end's
benches wait for the top level to take the modes. In such a run the row
ctl_transistors alone costs about 15 minutes of CPU. The flow's GDS has had no
KLayout or Magic DRC and no LVS yet; those come with the drawn top. The
power-down current and the wake-up's first cycles with the controller on
transistors are benches of the modes, not run here.
