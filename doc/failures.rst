.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure met while designing PURA is kept here with its cause and fix.
All were found in schematic simulation.

1. Current reference
--------------------

**A third operating point.** In the first cut the start-up leg's shut-off
device XMSD (2/2) was too weak against a four-device pull-up stack with its
gates at VSS, which drew 40 to 160 nA. The kicker stayed on and IREF sat at
2.1 to 5.9 uA. XMSD was made a fifth of XMN2 (10/2) and the stack eight
devices long with its gates on ngate, so it shuts itself off.

**IREF followed the supply.** Without a cascode IREF moved 8.2% from 1.1 to
1.6 V at tt, because XMN1's drain follows the supply and its drain-induced
threshold shift in weak inversion changes the current. The cascode XMC1,
biased by XMCB and XMP3, brings this to 2.0% (2.5% at ss). It closes at ss,
1.1 V, 0 C with 0.245 V across XMC1 and 0.14 V across XMN1.

**Slow start at ss.** With the kicker's source on ngate, t_on_us was 45.6 us
at ss, 1.1 V with the 1 us ramp, because the kicker lost its drive near
0.28 V and starved the cascode gate. The kicker's source was moved to VSS,
and t_on_us fell to 5.4 us.

**Ringing in the start-up bench.** With trapezoidal integration the sense
source's current rang from point to point by up to 20% for hundreds of
microseconds after the kick, while every node was settled. The bench read
t_on_us = 400 us. The startup bench integrates with Gear's method.

2. Range gates
--------------

**Short NMOS gates barely conducted.** A body-tied 10 um nfet_01v8_lvt at
L = 0.15 um measured 139 kOhm at ss, 1.1 V, 0 C, against 21.7 kOhm at
L = 0.5 um, because the short-channel lvt threshold is higher. The NMOS
halves of the gates were moved to L = 0.5 um. The PMOS halves stay at
0.35 um, where they conduct best.

**Range drivers leaked.** With 4/0.35 pfet_01v8_lvt pull-ups the off PMOS drew
0.55 uA per driver pair at ff, 1.6 V, 70 C. The pull-ups were made 2/1,
which brings the leakage to 2.9 nA and still switches the gates in about
45 ns at ss.

3. OTA
------

**A wide second stage gave a large offset.** A wide, short XM6 (200/0.5)
held stage1 0.33 V above the mirror node. With a first-stage gain under 100
that gave 3.7 mV of systematic offset at tt and 8 mV at ff, and put XM4 in
triode at ff. XM6 now runs at the loads' current density (2.4 times their
W/L), and the offset is 0.01 to 0.21 mV.

**The planned nulling resistor left too little margin.** With about 1.5/gm2
(5.8 kOhm) and 24 pF the margin at tt was 50.6 deg at rest and 41.8 deg at
the negative peak, because gm2 is only 260 uS and the long PMOS loads put a
mirror pole near 2 MHz. The nulling resistor was raised to 15 kOhm, which
puts the zero near 0.7 MHz, and the gain margin stays above 20 dB.

**GBW too low at ss.** With 24 pF the GBW was 1.52 MHz at tt and about
1.3 MHz at ss, because the second stage's gain into the real load is only
about 10 at 100 kHz. The Miller capacitor was cut to 20 pF, which gives
1.82 MHz and 1.41 MHz.

4. Benches
----------

**A gate-drop measure would not parse.** ``meas ac ... find vm(a,b)`` is
refused by ngspice 45, and the analysis is then dropped with no data saved.
The gates bench computes the drop with ``let`` in its control block and
prints it with ``echo``.

**alterparam with reset lost the kit's models.** After ``alterparam`` and
``reset`` the kit's FET models report an undefined parameter. The ratio bench
therefore alters the RANGE source itself between the two ranges, so both
ranges are measured on one mismatch sample.

**The peak points of the stab bench ran at rest.** ``if $point eq rest``
never evaluated true in the control block, so the peak EMF was never applied
and the three points came out alike. The bench steps through index lists of
points and EMF values instead.

**A save list starved a later analysis.** A ``save`` list without the peak
source's node emptied its value, and ``.noise`` then failed with no data
saved. The benches save that node too.

**A parameter expression used pi.** ngspice defines no ``pi`` inside a
``.param`` expression, so the tia bench stopped with an undefined
parameter. It writes the constant out.

**A vector read in the wrong plot.** The ratio bench read the supply level
for the RANGE source after the first AC run, where the node's AC value is
zero, so both runs measured the 6 kOhm range and the ratio came out 0 dB.
The level is taken from the operating point and kept in a variable.

**The gates bench lost its block.** Once pura_core was listed as the drawn
cell, pura_range was no longer a cell that signoff supplies, and the gates
bench, which instantiates pura_range alone, stopped with an unknown
subcircuit. The crossings run reported it as missing gate figures at every
crossing. The bench now includes the range network's schematic itself.

**The stress bench's figure was refused.** Its first form simulated only
copies of the schematic, and signoff refused the figure, because the
command never read the run's netlist. The bench now simulates the
extracted reference beside the copies and fails unless the copy without
stress matches it within 0.5%.

**A measure window in braces would not parse.** ``meas tran ... from={...}``
in the control block of the startup_en bench is not expanded, so the
measure failed. The window is now taken from the time of the EN driver's
edge, measured in the same run.

5. Layout
---------

**Separate implants between the strips.** Each half strip first had its own
rpm, psdm and npc. Two strips 0.6 um apart then broke rpm.2, which needs
0.84 um between separate rpm shapes. One rpm, psdm and npc rectangle now
covers the whole row of strips.

**Cut arrays lost their enclosure.** Centring a cut array by rounding its
start to the 5 nm grid could move it half a grid step, which left 2.5 nm too
little enclosure on one side. The slack is now rounded down on the low side.
The same helper first used 0.08 um for licon in tap, but licon.7 needs
0.12 um from tap in one direction, so every licon array keeps 0.12 um.

**Wide input fingers failed the latch-up rule.** Magic's full rules want a
tap within 15 um of every point of diffusion. The input quad's 40 um fingers
broke this, so every row now has a tap strip on both sides and the quad
devices are 16 fingers of 20 um (same W and L).

**Stubs of one net crossed another's.** With a single channel over the row,
the OTA's pads on its lower edge (INP, IREF, VSS, OUT, INN) had to rise
through the places of its upper pads (stage1, VDD), and the script's met4
check stopped the build. The core now has a channel over and under the device
row, each pad goes to the channel nearer its own edge, and a net with pads in
both channels is joined by a met4 riser over the OTA, which is wired below
met3.

6. Stacked core
---------------

**Pins with via2 and no met2.** The first stacked core drew the SENSE and
FORCE pins through the same riser helper as the blocks' met2 pads, so via2
cuts sat on pin boxes that have only met3 under them, and the TIN track put
via3 on the OTA's INN pad with no met4 above it. KLayout (via2.4_a, m4.3_a)
and Magic both reported them. A riser from a met3 pin now draws no via2, and
a track that runs through a pad draws no via3 there.

**A balanced string did not balance the ranges.** With the arches drawn at
ten to one in squares, the extraction with wire resistance still moved the
ratio by -0.026 dB at tt (20.027 dB against 20.053 dB with capacitance only).
Each range's force and sense gates shared their source strips, the tap's
trunk and a single via1 per row, so 8 to 10 Ohm of force path lay inside the
sense path, and the OTA's input sat on the coil's own TIN track 4 to 8 Ohm
from R1A. The T1 spur also left its arch through one via1. The sense fingers
now have their own met3 bus and pad, each tap a sense branch of its own, the
OTA's input its own INN track to R1A's head, and the spur a row of three
vias. The shift is now -0.009 dB.

7. Drawn reference and output resistor
--------------------------------------

**Implants between a tap and the resistor strips.** The substrate taps sat
0.5 um from the resistor poly, as poly.9 asks, but their psdm and the
strips' psdm were then 0.265 um apart against the 0.38 um of psdm.1. One
psdm rectangle now covers the taps, the gap and the strips in both blocks.

**nsdm between neighbouring NMOS.** The islands of the NMOS pair are 0.4 um
apart, which left their nsdm 0.15 um apart against the 0.38 um of nsdm.1.
XMSK beside XMSD, and XMSD under the mirror's well tap, had the same gap.
One nsdm rectangle now covers each group.

**A pad's via2 outside its met3.** The via2 array under pura_rout's SENSE
pad filled the whole head of the strip, so the cuts nearest the body stood
outside the 2 um pad (m3.4). The array is now cut inside the pad's own box.

**A stripe drawn across the block.** A stripe's x span was passed where its
y span belonged, which drew one met1 sheet over the device column. VDD, VSS
and IREF were shorted and extraction refused the layout. Every stripe
extension now goes through one helper that takes the centre and two heights.

**The front end's start-up fault stopped applying.** Removing the wire
loads from pura_bias's schematic and writing XMSD as two fingers changed
the lines around XMSK, so ``no_startup_leg.patch`` no longer applied to the
schematic. The patch was rewritten against the new schematic and checked to
leave the reference dead at ss.

**psdm between the start-up stack and the flat resistor row.** With the
resistor row laid along x beside the stack, each stack device's psdm stood
0.27 um from the row's psdm against the 0.38 um of psdm.1. The row was moved
0.11 um further from the stack.

**The layout faults stopped applying after the redraw.** Laying both blocks
flat moved the lines that ``open_kick_via.patch`` and
``narrow_output_resistor.patch`` change, and the new junction areas of the
start-up devices changed the lines around XMSK that ``no_startup_leg.patch``
holds as context. All three patches were rewritten against the new files.
The kick via is now at the foot of the stack, and that patch says so.

**The output resistor missed its area aim once laid flat.** With the strips
along x over a tap strip, the tap, its gap and the rpm overhang added to the
short side, and pura_rout grew from 398 um2 to 424 um2 against its aim of
400 um2. The tap was moved to the west end, where the 0.2 um rpm overhang it
replaces offsets most of it, and each dummy's heads were joined along its
own body instead of through a bar across the strip. The block is 398 um2
again.

**A met1 notch under the power-down PMOS's well tap.** The VDD via on the
PMOS's source stripe stood 0.115 um under the n-well tap's met1, and the
stripe between them, narrower than the via's pad, left a notch that failed
met1.2. The tap was moved 0.16 um up, and the via's level is now chosen at
least 0.3 um under it.

**psdm between XMSEN and the start-up stack.** XMSEN's psdm stood 0.35 um
from the stack's against the 0.38 um of psdm.1. XMSEN was moved 0.1 um
further west.

**The tap test read two MIM plates as one net.** Its first trace joined
via3 to the met3 under it wherever they overlapped, so a via3 on a capm
plate shorted the MIM's plates, and the core's body nets T1 and T10 read as
TIN. A via3 over capm and a via4 over capm2 now join nothing, and the
core's body rings are told by the sources of the devices in their own
wells.

8. Top cell
-----------

**A core riser crossed a leaf's.** The first top cell ran the supplies from
the core's pads straight down to the rails on met4 and gave only IREF and
SENSE a channel track. The core's VSS riser then lay over the output
resistor's SENSE riser, and the script's own spacing check refused it. The
supplies now take channel tracks too, above SENSE and IREF, and reach the
rails through two met4 drops east of the strip, so a core riser always ends
above every leaf riser that it overlaps.

**Via3 outside its met4.** The stubs under the core's pads held via3 over
their whole length while the riser's met4 began at the stub's middle, so 135
cuts stood outside met4 (m4.3_a, and Magic's met4.3). The cuts are now drawn
in the stub's outer half only, under the riser.

**The drawn block did not run.** The top cell placed the reference, the
core and the output resistor only, while the top schematic also held the
detector and the controller. In the flat extraction EN, RANGE, AUTO, CLK and
RANGE_ACT touched nothing but wiring capacitance, so nothing drove the
reference's EN or the core's selects, the reference never started and RANGE
changed nothing. The front end's rows ran the schematic top over the
extracted leaves and passed, and the top's configuration read only the noise
row, which stood in ``signoff/pending`` with the top's LVS. Bench top_zt now
reads the range ratio and the flatness of the whole block on its flat
extraction. On the old top cell it refused every run at tt, ss and ff,
because the supply current (3.89 uA at tt, 0.033 uA at ss and 4.95 uA at
ff, 0.5 H) showed the reference in its zero-current state. The top now
places the detector and the controller's final GDS and wires every net of
the schematic, and LVS matches.

**The detector's first drawing was 405 um tall.** Its nets left each row
pair in a channel of met2 tracks and ran on met1 trunks in a 13 um column
on the west edge, the 80 replica fingers took 18 rows and XMN0 15, so the
cell was 70.00 um by 405.35 um. Redrawn with the long devices as stacked
diffusions under shared gates and the nets on met2 and met3 over the rows,
it is 92.23 um by 174.60 um.

**A tie into a pin.** The via stack that ties the controller's tap ring to
the VSS lane first lay over the SEL_HI pin's met2 stub, so LVS found SEL_HI
shorted to VSS. The lane now sits between two of the flow's pins, and the
script refuses a pin under the tie.

**A module named like the package.** The tests imported layout/pura.py as
``pura``, which the measurement package already holds once any other test
has run, so the top's tests failed in the whole suite and passed alone. The
tests load the script by its path under another module name.

9. Model and its planted fault
------------------------------

**Short loads could not be drawn in the load rows.** The mirror-load fault
first set the load rows' gate length to 0.35 um and nothing else. The rows
shrank, the VDD, mirror and OUT trunks beside them moved into the input
rows' span and crossed their VSS tracks, and the 1 um met1 straps of
neighbouring strips overlapped at the 0.64 um pitch, so LVS found VDD
shorted to the substrate and to stage1. The fault now keeps the rows'
footprint of 8 um gates and narrows each strap to the pitch less 0.14 um.
Its extraction then matches the faulty schematic.

10. Controller
--------------

**A floating AUTO reached a buffer and the select logic.** With AUTO and EN
gated in the top module, synthesis folded the gate back into the range
select, so the raw AUTO drove three cells, and the flow put an input buffer
on every pin. A floating AUTO in power-down would then have drawn current in
four cells. The pin gates moved into a module that keeps its hierarchy,
the flow buffers no pin (DONT_BUFFER_PORTS), and the flow bench counts any
load on CLK or AUTO other than its NAND with EN (row ctl_pin_gates).

**SEL and RANGE_ACT became one net.** Synthesis merged the two equal
outputs, and with no port buffer the netlist joined them by an assign, which
SPICE cannot hold without an ideal element. Each output now has its own
select gates in a module of its own.

**The placer refused every flip-flop.** With met2 straps over the rows the
detailed placer failed on all 26 flip-flops (DPL-0036). The rails are now fed
by a met2 and met3 ring in the core's margin, which also keeps the grid
under met4.

**Hold buffers for a clock uncertainty.** A 1 ns clock uncertainty in the
first constraints applied to hold too, and the flow inserted 91 delay cells.
The uncertainty was removed; at 32.768 kHz setup needs none.

**Hold missed at the slow corner under the derate.** The flow repaired hold
without a derate and the flow bench, with 5%, read -0.09 ns at the slow
corner, where the clock tree's latency is longest. The constraints now carry
the same derate, so the flow repairs against it (0.20 ns at the fast
corner, 1.86 ns at the slow).

**The transistor bench flipped latches.** With a reltol of 1e-3 the final
netlist at ss missed a count after EN and flipped two synchroniser
flip-flops that no logic could flip. At the project's reltol of 1e-4 the
same netlist at ss counts exactly, so the bench keeps 1e-4. At tt and ff the
disagreement remains at every tolerance tried; the design notes, section
11.6, give the runs.

**Output edges read in steps of 0.1 ns.** The 10 to 90% times were taken as
the difference of two crossings near 200 us, which ngspice's measures hold
to seven digits. Each edge is now measured as one interval (trig and targ).

**The RTL's reset did not act in simulation.** EN held low from time 0 gave
no falling edge, so the RTL's asynchronous reset never ran and the reset
test read X on RST. The testbench drives every input from X at time 0, as
power-up does, and the cells' level-sensitive reset needs nothing.

11. Detector
------------

**Comparators on the summing node set the gain.** The first comparators
compared the threshold taps with the amplifier's summing node, to cancel the
amplifier's offset. Their input pairs coupled det into the summing node
through the gate capacitance of 200 um2 devices, and the gain at 1 kHz fell
to 0.08, and still to 0.35 with the summing input moved to the diode side.
The comparators now compare the taps with VREF, and VREF sits on the diode
side of each pair.

**A fixed-gate pseudo-resistor rectified the tone.** With one NMOS whose
gate was set against VREF by a replica, the exponential branch on one side
shifted det's mean by 18 mV under a 47 mV tone at 1 kHz, which would lower
a steady tone's threshold by a third. A second device in a p-well tied to
det, with its gate set against det by its own replica, makes the DC path
odd, and the shift fell under 0.7 mV at every corner.

**A tracking gate lagged and coupled.** The second device first sat in the
VREF p-well with only its gate following det. Its replica, biased at a few
picoamperes, followed det with 0.45 rad of lag at 5 kHz, which left a 4.4
mV shift, and the moving gate added up to 8% to Cf through the channel's
charge. Tying the device's p-well to det moves its whole body with det, so
the replica's capacitance is bootstrapped and the tracking is exact.

**Scratch runs without the compatibility mode.** signoff runs ngspice with
``ngbehavior=hsa``, under which the kit's multi-finger devices scale as
their finger count says. Scratch runs without it gave replica currents up to
seven times off and high-pass corners from 0.7 to 30 Hz for the same
netlist. Every figure was taken again under that mode.

**The PMOS diode of the replica current was not saturated at ff.** At a
few picoamperes a 1/60 pfet_01v8_lvt diode held only 10 mV at ff, 1.6 V,
70 C, so its copies carried four times its current and the corner rose to
30 Hz there. The diode and its copies are 1/120, which holds them near
saturation.

**Power-down drew 364 nA.** With EN low, each comparator's gain-stage gate
floated low and its PMOS fought the output's pull-down. Pull-ups on those
gates, tried next, leaked about 1 nA at ff from their lvt devices into the
first stages and gave the amplifier a 6.4 mV offset. A series PMOS now opens
each gain stage in power-down, with no pull-up on a signal node.

**nfet_01v8 at 0.42 um by 20 um fails at ss.** The kit's ss model gives
Pclm below zero for that size, and the run stops. The long narrow sinks are
0.5 um wide.

**The bench's first windows missed mismatch samples.** With windows of
0.96 to 1.06 of the static attack level and 0.8 to 1.25 of the release
level, five of 30 samples fired outside them and printed no figure. The
windows are now 0.93 to 1.09 and 0.6 to 1.6, and every sample reports.

12. Modes in the front end
--------------------------

**The event model held no output at a DC solution.** The locked rows' ac,
ratio, stab and noise benches start from an operating point, where the
controller's d_cosim model gave SEL_LO, SEL_HI and RANGE_ACT at 0 V, so both
ranges were open and every bench refused its figures. d_cosim initialises
its outputs low and changes them only after time zero, and a VVP runs once
in an ngspice process, so a transient before the operating point does not
help. The benches that start from an operating point now take the
controller's final netlist as ngspice's own XSPICE primitives, which hold
their outputs at DC (pura/ctl_xspice.py), and d_cosim serves the modes'
transients only.

**The controller on transistors cost 100 s a run before any analysis.**
With the final netlist on the kit's cells in the ratio bench, ngspice spent
96 s in subcircuit and parameter expansion, and one ratio run with its 30
mismatch samples took 57 min of CPU. The locked rows would not have fitted
a CI run, so only the power-down bench keeps the transistors.

**XSPICE devices cut the transient's trtol.** ngspice lowers trtol from 7 to
1 once an XSPICE device is present, so attaching the controller changed the
analog time steps of every transient row. The logic is static in those
benches, so ``.options xtrtol=7`` in benches/ctl_logic.inc keeps the analog
default with which the rows were judged before.

**The detector slowed the tia bench thirtyfold.** Attached in the manual
range, the detector's comparators switched on every cycle of the full-scale
tone, and 1 ms of the tia transient took 245 s of CPU and 10,779 timepoints
against 8.7 s and 1,008 without the detector. Its output also swung by
170 mV while RST held its reset switch closed, which is not understood yet.
The detector now runs only while both EN and AUTO are high, so it draws
nothing in the manual range and the locked rows run as before.

**The controller's model switched the range gates in 0.13 ns.** Its output
edges had been measured into 20 fF, but each select drives about 1.2 pF of
range gates, so at ff the toggle bench saw a spike that reversed the cell's
current for an instant and refused its figure as a dead reference. The
edges are now measured into each output's load (select rise 47 ns at tt,
323 ns at ss), and the toggle settles in 4 us at ff.

**AUTO's rise woke the detector into a false attack.** The detector now
runs only while EN and AUTO are high, and the attack bench, which hands the
60 kOhm range to the controller by raising AUTO at 1 ms with a tone at 0.7
VA, saw ATT at 1.00 ms and a switch to 6 kOhm 2.7 cycles later, three
milliseconds before the tone's step over VA. The controller asserts the
detector's reset after EN rises and after each switch, not after AUTO
rises, so the detector's start-up transient reached the attack capture.
The fix, not made yet, is to treat AUTO's synchronised rise as a switch:
reset the detector for 4 cycles and ignore ATT and REL meanwhile.


**End dummies on the detector's stacks moved an attack row under its
limit.** A drawing of the detector with a dummy at each end of the replica
stacks, the reference chains and the IDET sink stacks (19 dummy devices,
95.01 um wide) passed its own configuration, but the same dummies in the
schematic moved the front end's det_attack_100 at ss from 41.52 mV to
41.19 mV, under its 41.2 mV. Leaving out the replica and XMA7 dummies alone
brought it back to 41.51 mV, and the static threshold moved between 41.62
and 42.00 mV with the same changes, so these rows sit within one step of
the bench's resolution of their limit. The drawing without those dummies
is kept, and ``signoff/pending`` lists them.
