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

- The NMOS pair sits at the left in one diffusion of 22 fingers of 25/2:
  a dummy, eight fingers of XMN1, a dummy, the two fingers of XMN2, a
  dummy, eight fingers of XMN1 and a dummy. The 1:8 pair is
  common-centroid along its row. The inner dummies separate XMN1's
  sources (rtop) from XMN2's (VSS). XMC1 (two fingers of 25/1) and XMCB,
  drawn on its side, close the row. A substrate rail runs under the row and
  a tap strip over it, joined by a met1 link at the left edge.
- A channel right of the pair carries the met1 trunks of IREF, IDET, ngate,
  pgate, cgate, VDD and enb, and every net leaves its devices on met2. The
  script refuses two stubs of different nets closer than met2.2 allows.
- XMP1, XMP2, XMP3, XMOUT and XMDET are 44 fingers of 4/8, paired around
  their drains, in four rows of 12, 10, 10 and 12 fingers. The rows are
  point-symmetric about the grid's centre, so every device's centroid lies
  there, and the middle rows sit one finger in. Each row ends in a dummy of
  4/2 at each side. One n-well tap strip lies under the grid and one over
  it.
- Under the grid, XMSD, XMSK and XMSKL stand on the rail next to the
  channel, XMSEN beside the top of the start-up stack, and the stack of
  eight 0.42/20 devices follows in eight rows of one, in the grid's n-well.
- The four strips of the 61 kOhm resistor (1.41 um by 65.32 um) lie along x
  in one rpm between two dummy strips of the same size, right of the stack,
  and are joined head to head in series. rtop runs on met2 along the rail
  from XMN1's sources to R1's head.
- The EN inverter, the EN keeper and the ngate pull-down stand over the
  pair's tap strip beside the channel. XMENP and XMPDP share one diffusion
  and one EN gate in an n-well of their own.

The schematic gives each device its drawn finger count and junction areas
(a shared stripe split between its devices), holds the dummies as devices
with their gates on the source rail, and has no estimated wire loads,
because LVS refuses ideal elements. The output resistor is one strip of
2.85 um by 33.74 um between two dummies of the same size, all three along x,
with a substrate tap strip at their west end. Each dummy's west head is tied
to the tap and its heads are joined by met1 along its body. As in
pura_range, the resistor dummies are res_high_po with both ends on VSS.

Each port is a 2 by 2 um met3 pad with its pin shape and label, on the
cell's bounding box. The table gives the pads in um from each cell's lower
left corner, which is its origin.

=========  ======================  =====  =====  =========================
Cell       Size                    Port   Edge   Pad
=========  ======================  =====  =====  =========================
pura_bias  167.445 x 34.955 um     VDD    south  (61.115, 0) (63.115, 2)
                                   VSS    south  (1.325, 0) (3.325, 2)
                                   IREF   north  (56.915, 32.955) (58.915, 34.955)
                                   IDET   north  (54.515, 32.955) (56.515, 34.955)
                                   EN     north  (47.815, 32.955) (49.815, 34.955)
pura_rout  39.225 x 10.15 um       SENSE  north  (37.025, 8.15) (39.025, 10.15)
                                   OUT    west   (0, 3.75) (2, 5.75)
                                   VSS    south  (0, 0) (2, 2)
=========  ======================  =====  =====  =========================

pura_bias takes 5,853 um2. The tests of its aim of 3,500 um2 and of its
floorplan's 5,000 um2 are kept as expected failures. The gates alone take
about 2,700 um2 (1,408 um2 of PMOS mirror at L = 8 um, 900 um2 of NMOS pair
and 264 um2 of dummies), and the resistor row is 70.7 um long. The mirror
grid sets the block's width and height. Beside pura_rout and the 3 um gap
of the top cell's strip, the block is 209.67 um wide, inside the core's
211.44 um. pura_rout takes 398 um2, inside its aim of 400 um2.

The figures below come from ``signoff run signoff/pura_bias.toml`` on
commit 25b0d41 and ``signoff run signoff/pura_rout.toml`` on commit
145acb0, each with SIGNOFF PASS. Each row was simulated with its own block
extracted with capacitance, and the ac bench kept the other blocks
schematic.

==========================  ===============================  ===============================
Check                       pura_bias                        pura_rout
==========================  ===============================  ===============================
DRC, KLayout and Magic      no violation                     no violation
LVS                         34 devices and 5 ports match     3 devices and 3 ports match
Wiring capacitance          850.9 fF                         5.3 fF
Row                         startup, 5.84 us worst (ss)      zt_lo, 5.953 kOhm (tt)
Planted fault               open_kick_via, open_foot_link,   narrow_output_resistor, caught
                            caught
==========================  ===============================  ===============================

The start-up row of the extracted reference reads as below, with the 1 us
supply ramp and EN tied to VDD through 1 kOhm. With the 1000 us ramp
t_on_us is 0 at every corner.

======  ==========  ========
Corner  IREF        t_on_us
======  ==========  ========
tt      1.995 uA    3.87 us
ss      1.602 uA    5.84 us
ff      2.636 uA    3.15 us
======  ==========  ========

With the via between the kick end of the start-up stack and the kick node
left out (``tests/faults/open_kick_via.patch``), the reference stays dead
at ss with both ramps (IREF near 14 pA), at tt it starts by leakage alone
after 72.3 us, and at ff after 6.71 us. With the output strip drawn at 1.41 um
(``tests/faults/narrow_output_resistor.patch``), zt_lo falls to
5.537 kOhm.

9.1 Power-down
~~~~~~~~~~~~~~

EN high runs the reference. EN low turns every branch off, so IREF and IDET
carry no current, and holds the start-up leg so that it neither restarts
the reference nor fights the pull-ups. The table gives the power-down
devices and the detector's output, with the reason for each size.

======  ==========  ===========================================================
Device  W/L (um)    Reason
======  ==========  ===========================================================
XMENP   0.42/1      EN inverter, drives four small gates (enb)
XMENN   0.42/1      EN inverter
XMKEEP  0.42/8      weak pull-down of EN, on only while EN is low, so a floating
                    EN falls into power-down and a driven EN draws nothing
XMPDP   0.42/1      pulls pgate to VDD, against leakage only
XMPDN   0.42/1      pulls ngate to VSS, against leakage only
XMSEN   0.42/1      series switch at the top of the start-up stack, 20 times
                    stronger than one 0.42/20 pull-up, so the start-up time is
                    unchanged
XMSKL   0.42/1      holds the kick node low, so XMSK stays off in power-down
XMDET   32/8        1:1 copy of a branch, 1 uA into the detector, drawn in the
                    mirror grid
======  ==========  ===========================================================

The startup_en bench (``benches/startup_en.sp``) brings the supply up
with EN held low through 1 kOhm, leaves the reference in power-down for
200 us and then raises EN with a 100 ns edge. t_on_us counts from EN at
50% to the last time IREF is outside 5% of its final value, as the startup
row does. The supply current with EN low is averaged over the last 20 us
before the edge. The figures below come from ``signoff sim
signoff/pura.toml startup_en --corner tt,ss,ff`` on commit d491bd2, on the
extracted reference.

======  ==========  ========  ==============
Corner  IREF        t_on_us   Supply, EN low
======  ==========  ========  ==============
tt      1.995 uA    3.88 us   0.16 nA
ss      1.602 uA    5.37 us   0.09 nA
ff      2.636 uA    3.19 us   7.9 nA
======  ==========  ========  ==============

With XMSK's drain left off the mirror gates
(``tests/faults/no_startup_leg.patch``) the reference stays dead after EN
rises at tt and ss, as after the supply ramp at ss.

9.2 Layout repair
~~~~~~~~~~~~~~~~~

Two faults of the first drawing were repaired. First, R4's foot and the
dummy RD2 reached VSS only through the resistor row's north tap strip, which
no metal joined to the rail. A met2 link over the far heads now joins that
strip to the south strip, which lies on the rail. Second, the pair was three
diffusion islands with no dummy, and the mirror rows ended in live fingers,
so the devices' edge fingers saw the stress of a diffusion end that no
extraction carries. The pair is now one diffusion with four dummies, and
every mirror row ends in a dummy at each side.

``tests/test_taps.py`` traces the metal of every drawn cell (pura_bias,
pura_core, pura_rout and the top cell pura) with klayout.db, from each tap
through licon, li, mcon and the metals and vias, and fails on a tap whose
net carries no port label, unless the tap ties an isolated well to its own
devices' sources (the body-tied gates of the core). A via3 or via4 over a
MIM plate lands on the plate and joins nothing there. It found no fault in
the core, the output resistor or the top cell, and it finds the north strip
of the first drawing. With the link left out
(``tests/faults/open_foot_link.patch``) it fails on that strip, and the
fault is caught in the reference's sign-off.

9.3 Stress of the diffusion ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stress bench (``pura/stress.py``, bench stress of
``signoff/pura.toml``) reads every MOS finger of build/gds/pura_bias.gds
as poly over diffusion, maps it to its device through the finger boxes
that ``layout/bias.py`` records, and splits each device into runs of
adjacent fingers. Each run gets sa and sb, the distances from its outer gate
edges to the diffusion's ends, and sd, the spacing of its fingers. A finger
that no device claims, or a device with no drawn finger, fails the bench. The
bench then runs a copy of the schematic with and without these values, and
the extraction beside them, which the plain copy must match within 0.5%.
The stress_shift row holds the shift of IREF within plus or minus 2% at
every corner. The kit's stress model takes sa, sb and sd in um.

The table gives the shift at each corner's own supply and temperature. The
figures after the repair come from ``signoff sim signoff/pura.toml stress
--corner tt,ss,ff`` on commit d491bd2. The figures before it come from the
same reader and bench run on the layout and schematic of commit cf034ed,
with the finger records added to a scratch copy of its script and the
corner headers of signoff's own runs, outside the sign-off.

=============  ============  ===========
Corner         Before        After
=============  ============  ===========
tt, 27 C       +8.81%        -1.17%
ss, 0 C        +9.95%        -1.34%
ff, 70 C       +7.47%        -1.00%
=============  ============  ===========

The pair alone accounts for -0.79% at tt and the mirror grid for -0.39%.
The mirror's dummies are 2 um long, not 8 um. A scratch run of the first
grid with row-end dummies read +0.41% at tt with 2 um dummies and -0.20%
with 8 um ones, so the short dummies were kept for a quarter of the width.
With the pair's four dummies left out in the layout and the schematic alike
(``tests/faults/no_pair_dummies.patch``), which LVS accepts, the shift is
+6.53% at tt, +7.24% at ss and +5.64% at ff, and the stress_shift row
fails.

10. Hard block
--------------

The top cell pura is drawn by ``layout/pura.py`` (``make gds``), which reads
the four leaf GDS and the controller's final GDS into one layout, places
them, draws the wires between them and the pins, and writes the LEF
abstract build/lef/pura.lef from its own pin boxes. Every analog leaf keeps
its ports as met3 pads on its own edge, and the controller's pins are the
flow's met2 pins on its south edge with its ring's south side on met3, so
the top needs no knowledge of the leaves beyond their pads.

The core sits at the north-west, with its west edge on the block's west
edge. Under it a strip 35 um tall holds pura_rout at the west edge (OUT on
the block's edge) and pura_bias beside it. Between the strip and the core
runs a channel of six met3 tracks, from the strip upwards EN, IDET, SENSE,
IREF, VDD and VSS, each joined to its pads by met4 risers over a met3 stub.
A core pad's riser spans every track above its own, so a core net whose pad
lies over a leaf's pad of another net takes the higher track, and the script
refuses any met3 or met4 of two nets closer than 0.4 um. AMP and FORCE are
joined by one met3 strap under the core's south edge. VSS and VDD run as
met3 rails along the south edge, fed by the leaves' own pads and by two met4
drops from the channel east of the strip.

East of the core, met4 lanes 0.6 um wide carry SEL_LO, SEL_HI, EN, VREF,
IDET and SENSE, the first 2 um from the core to keep capm.11's distance
from its MIM bank. VREF leaves its pin on a met3 wire 8.9 um above the
core's south edge, under the core's own met3, and crosses the core to its
lane. Two supply lanes, VSS and VDD, run from the rails up to the south side
of the controller's ring. The detector stands east of the lanes on the
strip's baseline, with SENSE, VREF and IDET on its west edge and its supply
pads on the rails. The controller sits in the north-east corner, the corner
farthest from TIN, overhanging the supply lanes, inside a ring of substrate
taps that is tied to VSS where the VSS lane crosses it. Its ten signal pins
face a channel of met3 tracks between it and the detector, and the flow
places them there in the channel's order (``flow/io.tcl``). From that
channel SEL_LO, SEL_HI and EN drop down their lanes, the detector's north
pads rise to their tracks, and RANGE, AUTO, EN, CLK and RANGE_ACT run on to
the east edge, where their track ends are the pins. The outline is rounded
up to whole standard-cell sites (0.46 um by 2.72 um).

The pins are listed below. TIN and VREF are the core's own pads and OUT the
output resistor's, all on the west edge, and the mode pins are on the east
edge, away from them.

=========  =====  ======  ======================================
Pin        Metal  Edge    Box (um)
=========  =====  ======  ======================================
TIN        met3   west    (0, 115.280) to (2, 117.280)
VREF       met3   west    (0, 74.455) to (2, 76.455)
OUT        met3   west    (0, 12.750) to (2, 14.750)
EN         met3   east    (320.000, 195.305) to (322.000, 196.105)
AUTO       met3   east    (320.000, 193.505) to (322.000, 194.305)
RANGE      met3   east    (320.000, 191.705) to (322.000, 192.505)
CLK        met3   east    (320.000, 189.905) to (322.000, 190.705)
RANGE_ACT  met3   east    (320.000, 188.105) to (322.000, 188.905)
VSS        met3   south   (0, 0) to (322.000, 2.500)
VDD        met4   south   (223.240, 0) to (224.840, 2.500)
=========  =====  ======  ======================================

The LEF is of CLASS BLOCK. It covers li1 and met1 to met4 with obstructions
over the whole block less the pin shapes, which takes in every metal that
the controller uses, and met5 over the MIM bank, whose stacked units put TIN
on the middle met4 between plates of T1 or T10. The Verilog view
verilog/pura.v is an empty module with the pins in the subcircuit's order,
for the integrator's netlist.

The outline is 322.00 um by 277.44 um and the bounding box 322.00 um by
276.74 um, 89,109 um2, against the 0.075 mm2 of the architecture, section
11. The front end's part (core, strip and channel) alone takes 211.44 um by
270.63 um, so the detector, the controller and their lanes would have had
to fit in a column about 59 um wide. The detector's first drawing was 70.00 um by
405.35 um, and its second, with stacked fingers and its nets over the rows,
is 92.23 um by 174.60 um (16,103 um2), which sets the column's width. The
area goal stands in ``signoff/pending``. The figures below come from
``signoff run signoff/pura_top.toml`` on commit 35620b2, from the flat
extraction.

==========================  ==============================================
Check                       Result
==========================  ==============================================
DRC, KLayout and Magic      no violation
LVS, flat                   1,658 devices and 10 ports match
Wiring capacitance          9,703 fF
LEF                         10 pins on their nets' metal, no metal outside
                            a PIN or OBS
Area goal                   89,109 um2, at most 75,000 um2, missed
noise_hi, flat extraction   22.24 uVrms worst, at ss, 70 C, 0.5 H
range_ratio, flat           20.052 to 20.063 dB, tt, ss and ff, both coils
flatness, flat              0.043 dB worst, at ss, 0.5 H
Planted fault               open_iref_wire, caught by LVS
==========================  ==============================================

The rows of the flat extraction run the whole block, with the detector and
the controller on the kit's transistors, EN high, AUTO low and CLK held
low. Bench top_zt reads both ranges in one run, from 100 Hz to 10 kHz, and
refuses its figures when the supply current shows the reference dead or
when the gate drives and RANGE_ACT disagree with RANGE. The front end's
configuration still simulates the leaves from their own extractions, joined
by the schematic pura.spice, with the detector's schematic, so the top's
own wiring enters only the flat extraction of pura_top.toml.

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

The flow's settings (``flow/config.mk``, ``constraint.sdc``, ``pdn.tcl``,
``io.tcl``) are listed below.

=======================  ==================================================
Setting                  Value
=======================  ==================================================
Synthesis Liberty        ss_n40C_1v28
Repair corners           slow (ss_n40C_1v28) and fast (ff_n40C_1v95)
Clock                    CLK, 30 517.578 ns, 5% derate early and late
Pins                     all inputs and outputs asynchronous (false paths)
Pin placement            every signal pin on the south edge, 3 um apart, in
                         the order of the top cell's channel
Routing                  met1 to met3
Power grid               met1 rails fed by a met2 and met3 ring in the margin
Clock tree               clkbuf_2
Hold margin              0.1 ns
=======================  ==================================================

The figures below come from ``make ctl`` and ``signoff sim
signoff/pura.toml ctl_flow`` (``python3 -m pura.flow``, which reads the
run's 6_final.odb and 6_final.spef through OpenROAD) on commit 251fda9.

=========================  =============================================
Figure                     Value
=========================  =============================================
Setup slack, slow / fast   30 492 / 30 516 ns
Hold slack, slow / fast    1.88 / 0.20 ns
Route violations           0 (the router's own check on 6_final.odb)
Cell area                  1 394 um2
Die                        69.01 um by 69.01 um (4 762 um2)
Cells                      142 with devices, 46 taps, 351 fills
Flip-flops                 26 (23 dfrtp_1, 3 dfstp_1)
Run time                   61 s on 2 cores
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

``benches/ctl_event.inc`` defines ``pura_ctl`` for the modes' benches,
whose LOAD is the global node ctl_load, and ``pura_ctl_event_load`` with the
bench-only LOAD pin. The final netlist runs in Icarus through d_cosim
(``simulation = "ivlng"``), compiled by ``make ctl`` with the kit's
functional cell models and a unit delay of 1 ns a cell, behind
``benches/ctl_cosim.v``, which has one input and one output vector. Each
input is an adc_bridge at half of VPWR with the pin's capacitance, and each
output a dac_bridge ramp scaled to VPWR. The ramps first were the 10 to
90% edges of the output cells into 20 fF on the kit's transistors, from
``signoff sim signoff/pura.toml ctl_edges`` at each corner with the deck and
netlist of commit 17cbb1d, each input switched in 1 ns through 1 kOhm. The
table gives them in ns. The selects' edges were then taken again into the
range gates' load of about 1.2 pF (commit fa82335): SEL rises in 46.8, 323
and 18.8 ns and falls in 6.2, 13.1 and 3.8 ns at tt, ss and ff, and
benches/ctl_event.inc holds those figures.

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
held at ss, 1.1 V, 0 C, and runs by ``make ctl-transistors`` outside CI.
The runs below are ``signoff sim signoff/pura.toml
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

The flow's GDS has had no KLayout or Magic DRC and no LVS yet; those come
with the drawn top. The wake-up's first cycles with the controller on
transistors are not run, and section 13 gives the power-down current.

12. Detector
------------

pura_det is the range detector of the automatic ranging (architecture,
section 12.2). Its ports are VDD, VSS, VREF, SENSE, IDET, EN, SEL, RST, ATT
and REL. A capacitive-feedback amplifier at SENSE drives det with a gain of
one in the 60 kOhm range and ten in the 6 kOhm range, and two comparators
raise ATT and REL while det - VREF exceeds the attack threshold VA and the
release threshold VR. The amplifier inverts, so det rises on the negative
half-waves at SENSE, and the thresholds are met by the tone's negative
peaks. Every figure below is from the schematic, with pura_bias and
pura_rout from their schematics.

12.1 Budget of the attack threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VA must stay within 48 mV plus or minus 1.328 dB (41.2 to 55.9 mV), that is
1.5 dB less the 0.172 dB that the reference's stress shift may take. The
PTAT spread of the reference over the corners takes most of it, and the
rest is split between the 3-sigma offsets and the high-pass droop. The
table gives that split beside the achieved figures. The achieved 3-sigma
terms are the spreads of 30 mismatch samples at tt (one sigma in
parentheses), and the corner terms are the static drop of the threshold
string over the amplifier's gain at 1 kHz, relative to tt, and the
measured corners lie at -1.28 dB (ss) and +1.21 dB (ff) from 48 mV.

==============================================  ==============  ===================
Term                                            Allocation      Achieved
==============================================  ==============  ===================
PTAT spread over corners and temperature        -1.05/+1.05 dB  -0.90/+1.30 dB
IREF copy, IDET with the reference's mismatch   0.15 dB         0.51 dB (2.03%)
IDET diode, threshold sink and string           0.05 dB         0.22 dB (0.86%)
Amplifier, comparator and DC path offsets       0.15 dB         0.30 dB (1.15%)
High-pass droop at 100 Hz                       0.04 dB         0.04 dB at ff
Shifts with frequency (5 kHz delay, 100 Hz)     none            up to 0.17 dB
Total against 1.328 dB                          1.31 dB         1.87 dB
Reference's stress shift (its own row)          0.172 dB        not simulated
==============================================  ==============  ===================

The budget does not close. The reference's own mismatch (IDET spreads
2.03% at one sigma in pura_bias as it stands) is larger than everything
that the PTAT spread leaves, and the comparators' and amplifier's PMOS
loads add 1.15%. The nominal corners alone use 2.49 of the 2.65 dB between
the limits, so the rows at the three corners pass by 0.05 dB (ss) and
0.12 dB (ff), and the mismatch rows pass because they run at tt. A part at
ss or ff and three sigma would lie about 0.5 dB outside the limit. The
total of the achieved column is the worst measured corner plus 3 sigma of
the 30 samples. An earlier draw of 30 samples, before the bench loaded
IREF with a diode and so with every later device drawing another number,
spread 3.2% at one sigma, which would put such a part 0.8 dB outside.

12.2 Circuit
~~~~~~~~~~~~

The amplifier is a two-stage Miller OTA with an nfet_01v8 input pair at
VREF, pfet_01v8_lvt loads, a PMOS output stage and a 0.25 pF Miller
capacitor. Its input capacitor is ten units of cap_mim_m3_1 at 20 um,
0.81 pF each. One unit is fixed at SENSE and nine share a bottom plate that
two NMOS switches in an isolated p-well at VREF connect to SENSE (SEL low)
or to VREF (SEL high). Cf is one more unit, so the noise gain is about 11.5
in both ranges and the loop's margin does not change with SEL.

A reset switch (a short NMOS with a half-width dummy) shorts Cf while RST
is high. The DC path across Cf is a balanced, replica-biased
pseudo-resistor. XME has its gate set by the replica XMRE, whose source is
at VREF, so XME saturates when det rises above the summing node. XMF sits
in its own p-well tied to det, and its gate is set against det by XMRF in
the same well, so XMF grows exponentially when det rises and saturates when
it falls. The sum is odd in det - summing. A single fixed-gate device,
tried first, moved det's mean by 18 mV under a 47 mV tone, because its
current grows exponentially on one side only. Each replica is forty fingers
of its pseudo-resistor at the same length, and both replicas carry the same
current of about 6 pA, copied from pbias in steps of equal device length,
so the high-pass corner follows IDET over UT and stays within 1 to 10 Hz
over the corners. Every junction on the summing node sits in a p-well at
VREF or det, because at ff and 70 C a minimum n+ junction leaks about 70 fA
at 0.6 V, against the pseudo-resistor's 0.1 to 1 pA.

The thresholds come from half of IDET, copied by two of six matched
nfet_01v8 units (1/20, 0.22 V of overdrive), drawn from det through eight
res_high_po units at the reference resistor's width of 1.41 um. Two units
give VR and all eight give VA, so VR is VA/4 (12 dB). VA is IDET times the
string, and IDET is the reference's PTAT voltage over its own resistor, so
VA follows that voltage and not the resistor corner. The unit length,
50.2 um, centres VA between the ss and ff corners.

Each comparator has an nfet_01v8 pair with VREF on the diode side and its
tap on the output side, pfet_01v8_lvt loads of 2/80 (four devices in
series), a PMOS gain stage with an NMOS sink, an inverter and a NOR with
EN's inverse, so ATT and REL swing rail to rail and are low in power-down.
With EN low the bias gates are held at their rails, a series switch opens
each comparator's gain stage, and the detector draws 0.25 nA at tt and
44 nA at ff.

12.3 Sizes
~~~~~~~~~~

The table gives the main devices. Every MOS carries its junction areas, and
matched units are separate instances.

==================  ===========================  ============  =============
Device              Type                         Size (um)     Current at tt
==================  ===========================  ============  =============
XMB1 to XMB4        nfet_01v8, IDET diode        1/20 each     0.25 uA each
XMT1, XMT2          nfet_01v8, threshold sink    1/20 each     0.25 uA each
XRT1 to XRT8        res_high_po                  1.41 x 50.2   0.5 uA
XMA1, XMA2          nfet_01v8, amplifier pair    20/10         34 nA each
XMA3, XMA4          pfet_01v8_lvt, loads         2/40          34 nA each
XMA6                pfet_01v8_lvt, output        5/5           0.62 uA
XCC                 cap_mim_m3_1                 11 x 11       0.25 pF
XCF, XC1 to XC10    cap_mim_m3_1                 20 x 20       0.81 pF each
XME, XMF            nfet_01v8, pseudo-resistor   0.5/10        0.16 pA saturated
XMRE, XMRF          nfet_01v8, replicas          20/10, nf=40  6.5 pA each
XMSE, XMSF          pfet_01v8_lvt, replica feed  1/120         6.5 pA each
XMCA1/2, XMCR1/2    nfet_01v8, comparator pairs  20/10         68 nA each
XMCA3/4, XMCR3/4    pfet_01v8_lvt, loads         2/80          68 nA each
==================  ===========================  ============  =============

The netlist holds 106 MOS with 3,737 um2 of gate, 4,621 um2 of MIM and
709 um2 of resistor body. Drawn, that is roughly 15,000 um2, against the
2,000 to 3,500 um2 that the plan of the hard block assumed.

12.4 Bench
~~~~~~~~~~

``benches/det.sp`` runs pura_det with pura_bias feeding IDET (EN high),
SENSE driven from VREF through 300 Ohm and loaded by pura_rout into
50 kOhm and 5 pF, and SEL, RST and EN driven through 1 kOhm. An AC run
gives the gain in the 60 kOhm range, the high-pass corner (hp_hz) and the
pin's transfer. A second one with SEL low gives gain_lo at 1 kHz. Four
transients then ramp a tone across one threshold each, at 1% of the
threshold a cycle or less (about 17% for VR), stop a quarter cycle after
the comparator's first edge and print the tone's peak at SENSE in that
cycle: VR at 1 kHz after a 20 us reset pulse with 100 ns edges, then VA at
1 kHz, 5 kHz and 100 Hz. Each ramp's window is set from the static drop of
the string, and a first edge outside it prints no figure. kick_uv is the
largest deviation at OUT from the tone's share, which also holds a 5.5 uV
residue of the load's phase. An operating point with EN low gives
idd_off_na. The deck sets gmin to 1e-15 S, because the default 1e-12 S
across each junction adds a leakage comparable to the replica current.

The figures come from ``signoff sim signoff/pura.toml det --schematic -j
2`` on commit c2dad94 (the three corners, then 30 mismatch samples at tt).
That run took 226 s of CPU in all, about 9.5 s a corner run and 6.6 s a
sample.

==============  =======  =======  =======  =====================================
Figure          tt       ss       ff       30 samples at tt
==============  =======  =======  =======  =====================================
va_mv_100       46.18    41.51    55.18    46.29, 43.02 to 49.56 at 3 sigma
va_mv_1k        46.67    41.45    54.09    46.37, 43.32 to 49.42 at 3 sigma
va_mv_5k        46.85    42.28    54.84    46.88, 43.52 to 50.23 at 3 sigma
vr_mv_1k        12.22    11.02    14.20    11.59, 8.19 to 14.99 at 3 sigma
hyst_db         11.64    11.51    11.62    12.08, 9.76 to 14.40 at 3 sigma
gain_lo         10.03    10.01    10.04    9.90 to 10.03
hp_hz           2.67     0.99     9.89     2.20 to 3.86
kick_uv         5.48     5.33     5.70     5.13 to 5.77
idd_ua          2.01     1.59     2.74     1.92 to 2.11
idd_off_na      0.25     0.002    44.2     0.18 to 0.41
==============  =======  =======  =======  =====================================

The last column gives the mean and the range of mean plus or minus 3 sigma
for the thresholds, and the least and greatest sample for the rest.

Every row of the detector is met on the schematic. The 1 kHz and 5 kHz
runs last at most 13 ms and 2 ms, shorter than the high-pass time constant, so
they hold little of the slow shift of det's mean that a steady tone builds
up. That shift, read once on the detector of commit 1c1a4fe at 47 mV of
peak and 1 kHz with a scratch deck over 150 ms (tt), 400 ms (ss) and 80 ms
(ff), was -0.03, -0.01 and -0.64 mV. The ff figure comes from XMF's
junction at the summing node, forward biased by det - summing in its
det-tied p-well, and falls to -0.10 mV without it. At ff it raises a steady tone's threshold by about 1.2%, which
the 100 Hz run, 110 ms long, does see.

12.5 Open points
~~~~~~~~~~~~~~~~

pura_det is drawn (section 12.6), but it is still a cell of pura.toml with
no layout, so the front end's rows simulate its schematic. The stress shift of
the reference is not simulated, the no-re-attack case of the controller is
not run here, and the hysteresis under mismatch reaches 9.76 dB at mean
less 3 sigma, close to the 9.54 dB of the row, which runs at the corners
only. The rows at ss and ff pass by less than one step of the bench's
ramp, so a change anywhere in the detector or the reference can fail them.
The small-signal gain at 1 kHz moves by about 0.6% with the sign of det -
summing at the operating point, because the pseudo-resistors' charge model
switches at zero drain voltage. At ss, 1.1 V and 0 C the comparator
pairs keep only 0.08 V across themselves, which slows them and raises VA at
5 kHz by 2.0% there.

12.6 Layout
~~~~~~~~~~~

``layout/det.py`` draws pura_det, 92.23 um by 174.60 um (16,103 um2). The
eleven 20 um MIM units stand in one array at the foot of the cell, with XCF
and XC1 at its centre, and the threshold string (ten upright strips, with
XRTD1 and XRTD2 at its ends) and XCB stand in a column east of it. Above
them the two isolated p-wells, at VREF and at det, sit side by side in one
band, then come the substrate NMOS rows and the PMOS rows, with the digital
devices under the north pads. Long devices are drawn as several diffusions
stacked under shared gates, so each finger keeps the schematic's width, and
each row's nets run on met2 tracks over the row and reach other rows on met3
over the devices. The input pairs are interdigitated (ABBAABBA, 5 um
fingers) with a dummy at each end of their diffusion, and the schematic
holds every dummy that the drawing adds. The replica stacks, the reference
chains and the IDET sink stacks have no end dummies yet (design failures,
section 11). The ports are listed below.

=====================================  =====  ======================================
Port                                   Edge   Lower left corner of the 2 um pad (um)
=====================================  =====  ======================================
SENSE, VREF, IDET                      west   (0, 8.0), (0, 12.5), (0, 17.0)
VDD, VSS                               south  (0, 0), (71.70, 0)
EN, AUTO, SEL, RST, ATT, REL           north  x = 2.63 + 4.5 k, y = 172.605
=====================================  =====  ======================================

``signoff/pura_det.toml`` judges its DRC, LVS and extraction and runs the
front end's attack row at 1 kHz (det_attack_1k, 41.2 to 55.9 mV) on the
extraction at tt, ss and ff, with pura_bias and pura_rout from their
schematics. On commit 251fda9 it read 46.79, 41.63 and 54.87 mV. The ss
figure is 0.43 mV inside its limit, less than one step of the bench's ramp.
The first drawing, 70.00 um by 405.35 um with its nets in channels beside
the rows, read 47.20, 41.82 and 55.66 mV.

13. Modes in the front end
--------------------------

The detector and the controller are attached to the front end in every
bench of the locked rows, with EN high, AUTO low and CLK held low through
1 kOhm. The detector runs only while EN and AUTO are both high, so in the
manual range it draws nothing and its comparators stay low, while its input
capacitors still load SENSE. The controller's final netlist enters each
bench in one of three forms, all written by ``make ctl`` from the one flow
run of the build.

.. list-table::
   :header-rows: 1

   * - Form
     - Include
     - Benches
   * - XSPICE primitives, one or two for each cell, evaluated at DC
     - benches/ctl_logic.inc
     - tia, ac, ratio, stab, noise, toggle, released, the model's noise
       runs, and the datasheet's outz, psrr and overload
   * - Icarus on the kit's cell models through d_cosim, with a bench-only
       LOAD node that starts the hold counter 16 edges short of its end
     - benches/ctl_event.inc
     - attack, release, hold, reattack, turnon and wake
   * - The kit's cells on transistors
     - benches/ctl_cells.inc
     - powerdown, and ctl_tran by ``make ctl-transistors``

d_cosim gives no output at a DC solution, so a bench that starts from an
operating point would see both ranges open with it, and the modes' benches
therefore start powered down and raise EN at 50 us. The XSPICE form
reproduces the d_cosim form's switching edges to five digits on the
controller's own bench (ctl_xspice against ctl_event), and the RTL
testbench runs on both the RTL and the final netlist.

13.1 Power-down and release
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With EN low the reference's mirror gates are pulled to VDD and its pair's
gates to VSS, the start-up leg is opened by its series PMOS with the kick
node held low, the controller's selects are both low, which opens every
range gate, and the detector is off. The powerdown bench runs the front end
with the controller on transistors, with CLK running at 32.768 kHz, held low
and left floating (100 MOhm to mid-supply), and with AUTO floating. The
released bench drives OUT from a 1 kHz source at VREF's level and reads the
current into VREF, VDD and VSS through their own sources, with the
preamplifier's load taken off. The figures come from ``signoff run
signoff/pura.toml`` on commit 0ff8864, on the schematic of the detector and
the extractions of the other blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.3 V, 27 C
     - ss, 1.1 V, 0 C
     - ff, 1.6 V, 70 C
     - Limit
   * - Supply current, worst of CLK running, held, floating
     - 2.55 nA
     - not run
     - 132 nA
     - 100 nA at tt, 1 uA at ff
   * - OUT to VREF at 1 kHz
     - 312 MOhm
     - 314 MOhm
     - 361 MOhm
     - at least 1 MOhm
   * - OUT to VDD at 1 kHz
     - 1957 MOhm
     - 1633 MOhm
     - 185 MOhm
     - at least 1 MOhm
   * - OUT to VSS at 1 kHz
     - 162 MOhm
     - 150 MOhm
     - 396 MOhm
     - at least 1 MOhm

With the start-up leg's series PMOS left out of a copy of the reference's
schematic, the same bench drew 48.6 nA at tt, because XMSKL still holds the
kick node low and the leg's eight long PMOS carry the rest. The row of
100 nA does not catch that slip.

13.2 CPU time
~~~~~~~~~~~~~

The table gives the CPU time of one run of each bench that carries the
controller, on this machine, from the runs named in the text.

.. list-table::
   :header-rows: 1

   * - Bench
     - Controller
     - Simulated
     - CPU
   * - tia, before the modes (B-source stand-ins, scratch)
     - none
     - 9 ms
     - 48 s
   * - tia with the controller on transistors (scratch)
     - transistors
     - 9 ms
     - 550 s
   * - ratio, one sample (scratch)
     - transistors
     - two operating points
     - 110 s, 96 s of it subcircuit expansion
   * - tia, detector gated by AUTO (wall time of one run beside another)
     - XSPICE
     - 9 ms
     - 124 s
   * - tia, detector running (scratch, 1 ms of it)
     - XSPICE
     - 1 ms
     - 245 s
   * - attack, first run (detector running from the start)
     - d_cosim
     - 1.08 ms, then stopped
     - 203 s
   * - attack, detector gated by AUTO, edges into the gates' load
     - d_cosim
     - 7 ms
     - 234 s
   * - powerdown (wall time in the sign-off run)
     - transistors
     - 92 us and two operating points
     - 100 to 130 s
   * - ctl_tran, the controller alone at ss
     - transistors
     - 56 clock periods
     - 1636 to 1835 s

13.3 Open points
~~~~~~~~~~~~~~~~

The modes' benches (attack, release, hold, reattack, turnon and wake) and
their post step (pura/modes.py) are written, but they are not rows yet.
The first attack run stopped on a timestep too small at the detector's SEL
inverter after 1.08 ms and 203 s of CPU. With the detector gated by AUTO and
the controller's edges taken into the gates' load, the whole 7 ms ran in
234 s at tt (``signoff sim signoff/pura.toml attack --corner tt`` on commit
65ab9d0 with the decks' wrdata headers added), but it attacked at 1.00 ms,
when AUTO's rise woke the detector, and not on the tone's step at 4 ms
(design failures, section 12). Rows at every corner for the six benches
would also lengthen CI past its 20 minutes. The no-re-attack sweep, the
wake-up's first cycles on transistors and the planted faults of the reset
switch and the start-up leg's series PMOS wait for those rows, and
``signoff/pending`` lists each. While RST holds the detector's reset switch
closed in the front end, det still swung by 170 mV with the full-scale tone
in the 6 kOhm range, which is not understood yet.

