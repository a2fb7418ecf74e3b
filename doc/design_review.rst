.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings and their cover
.. ---------------------------------------------------------------------------

Design review of the architecture
=================================

The architecture was reviewed against the specification before design work,
by hand and line-model calculation. Each finding below was fixed in the plan
without easing a limit. The table gives the failing case, its severity, the
fix, and the bench, row or planted fault that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Serious
     - 6 kOhm range at tt with a 12 uA second stage: gm2 of at most 357 uS,
       second pole near 3.6 MHz and the Miller zero at 2.4 MHz give about
       27 deg of phase margin.
     - Nulling resistor of about 1.5/gm2 in res_high_po, in series with the
       Miller capacitor, and a second stage of about 24 uA.
     - Row phase_margin (bench stab) at every corner, both ranges, both
       coils. Planted fault ``tests/faults/short_nulling_resistor.patch``
       must fail phase_margin.
   * - 2
     - Serious
     - ss, 1.1 V, 0 C: transmission gates at VREF with their bodies at the
       rails are almost off (13 to 49 kOhm), so THD reaches 4 to 10% and
       the transimpedance error about -41%.
     - Body-tied gates, each in its own well tied to its tap, sized from a
       DC sweep at VREF. Force gate under 1 kOhm, sense gate under
       300 Ohm at VREF +/- 50 mV at ss.
     - Block bench gates at ss (figures in the design notes). Rows thd,
       function and range_ratio at ss.
   * - 3
     - Serious
     - The whole loop lies inside the drawn core, so the stab bench could
       not break it on the extracted netlist.
     - AMP and FORCE are separate ports of pura_core, joined in pura.
     - Bench stab breaks the loop between AMP and FORCE on the extracted
       core. LVS of pura_core in ``signoff/pura_core.toml`` matches both
       ports.
   * - 4
     - Serious
     - A one-sided break at the OTA output reads 17 to 19 deg high, because
       neither side of that node is a low impedance.
     - Tian's method (voltage and current injection) at the AMP and FORCE
       break, with every unity crossing found.
     - Bench stab and its post step (``pura/loop.py``). The planted nulling
       resistor fault must fail phase_margin.
   * - 5
     - Serious
     - Start-up with a 1 ms ramp settles before the ramp ends, so a time
       from the ramp's end is negative. A dead reference is within 5% of its
       own final value at once.
     - t_on_us counts from VDD at 95% of its final value to the last time
       IREF is outside 5% of its final value, and is not printed when the
       final IREF is under half its design value.
     - Row startup at every corner and both ramps. Planted fault
       ``tests/faults/no_startup_leg.patch`` must fail startup.
   * - 6
     - Serious
     - ss, 24 mVrms output, 6 kOhm range: the second stage sinks a 5.8 uA
       peak, its gm falls to 40% and the margin at that peak to about
       20 deg.
     - Second stage of about 24 uA. The stab bench also judges the
       operating points at both peaks of a 24 mVrms output.
     - Row phase_margin (worst of rest and both peaks). Row thd at ss.
   * - 7
     - Moderate
     - A 2 um by 40 um unit with the kit's length offset and heads is
       6.69 kOhm, so both ranges read 3.3% high.
     - Unit and output resistor sized from the kit's resistor equation,
       heads included.
     - Rows zt_lo, zt_hi and function_tt at tt.
   * - 8
     - Moderate
     - ss, 70 C, 60 kOhm range, 0.5 H: a 15 nV/rtHz OTA with a 1 kHz
       flicker corner leaves under 16% of margin to 35 uVrms.
     - OTA noise budgeted at ss and 70 C: 12 nV/rtHz white with its
       f^-1.2 flicker part equal at 700 Hz.
     - Row noise_hi at tt and ss, 0 and 70 C. Row model_noise at every
       corner, whose comparison also runs at 0 and 70 C at tt and ss.
   * - 9
     - Moderate
     - 60 kOhm range: a DC noise gain of 33 turns 3 mV of offset into
       100 mV at the output, which steps at each toggle.
     - OTA offset under 2 mV at 3 sigma.
     - Row range_ratio_mismatch, 30 samples at tt, which draw the OTA's
       offset with every other mismatch. The model's ratio budget has no
       offset term. Bench tia prints the output's DC level (vout_dc_mv),
       which no row judges.
   * - 10
     - Moderate
     - The gain deficit at 1 kHz was counted as 1/T, but the rows divide by
       the coil current, where it is 1/A.
     - Transimpedance is V(OUT) over the coil current through a 0 V source,
       in every bench.
     - Benches tia, ac and ratio. Block bench ota with its real load.
   * - 11
     - Minor
     - gm1 of 300 uS at 10 uA a side needs gm/Id of 30, the weak-inversion
       limit.
     - Budgets use 280 uS and 1.8 MHz.
     - Bench stab and block bench ota.
   * - 12
     - Minor
     - A signed droop printed as flat_db would fail a row that has only a
       maximum, and sense-gate mismatch differs between the ranges.
     - flat_db and zt_kohm are printed as magnitudes. Sense-gate mismatch
       enters as its difference over 54 kOhm.
     - Row flatness for the droop. Row range_ratio_mismatch, 30 samples at
       tt, for the sense gates' mismatch, which the model's ratio budget
       leaves out.

Review of the first circuit
===========================

The first circuit was reviewed by reading its netlists, benches and post
steps, by running ``make check`` on a fresh clone and the documented ``make
tia`` and ``make stab`` commands, and by an operating-point run at ss, 1.1 V,
0 C. Every row was met on the schematic at every corner. The findings below
were repaired before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - Serious
     - The unit strips and pura_rout were res_high_po at w = 2 um and the
       reference resistor at w = 1 um. The kit's model is characterised
       only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, the widths that Magic's
       generator draws, so the values and spreads rested on an
       uncharacterised width.
     - Units are two 2.85 um half strips of 27.2 um, pura_rout is 2.85 um
       by 33.74 um and the reference strips 1.41 um by 65.32 um, each sized
       from the kit's equation with its head.
     - Rows zt_lo and zt_hi at tt, range_ratio and range_ratio_mismatch on
       the extracted core.
   * - 14
     - Serious
     - XC_LO (122 um square), XC_HI and XCC (100 um squares) fail the
       kit's KLayout rule capm.6, which refuses a MIM wider than 40 um in
       both directions.
     - Each capacitor is an array of 28.72 um units of 1.67 pF (18 for
       C_LO, 12 for C_HI, 12 for the Miller capacitor), written in the
       schematic with m as drawn.
     - drc of pura_core.
   * - 15
     - Moderate
     - ``make tia RANGE=hi CORNER=ss VDD=1.1 TEMP=0`` printed no flatness
       and ended in make's Error 1, because the typical-only row
       function_tt was judged at ss.
     - The target runs the tia and ac benches and prints transimpedance,
       flatness, THD and supply current for every run. It exits 0 when
       every run printed its figures with a live reference, whatever the
       rows say, and fails on a crash, a missing figure or a dead
       reference. ``make stab`` works the same way.
     - ``tests/test_figures.py``, and the documented command on a fresh
       clone.
   * - 16
     - Moderate
     - The toggle bench switched ranges with the coil's EMF at zero, so
       toggle_settle measured only a DC step and would pass a range switch
       that disturbs the signal path.
     - The 1 kHz tone that gives 24 mVrms in the 60 kOhm range stays on
       through both edges. Each instant after an edge is compared with the
       same instant one period later, to 1% of the full-scale peak.
     - Row toggle_settle at every corner, ``tests/test_settle.py``.

Review of the drawn core, the model and the datasheet
=====================================================

The drawn core, the model and the datasheet were reviewed by reading the
layout script, the model, its bench and the datasheet builder, by drawing
the core again and measuring its geometry, by a whole sign-off run on a
fresh clone, and by running the peaking, supply rejection and overload
benches on the extracted core. Every locked row was met. Findings 17 to 21
were repaired in the model, its bench and the datasheet builder, and
findings 22 to 25 in the hard block.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 17
     - Serious
     - The model's block simulations used the schematics of pura_ota and
       pura_range, while its comparison ran on the extracted core. Its
       planted fault changed the schematic alone, which LVS would refuse,
       so no layout slip could move the model.
     - ``benches/model/ota.sp`` and ``network.sp`` instantiate pura_core
       from the sign-off netlist and reach it through its ports, with AMP
       joined to FORCE or left open. ``tests/faults/short_mirror_loads.patch``
       writes the mirror loads at 0.35 um in the schematic and draws them
       so in ``layout/core.py``, and its fault entry redraws the core.
     - Bench model on the extracted core at every corner. Fault
       short_mirror_loads must fail ratio_budget; on a patched copy it
       reached 0.495 dB at ff, and model_noise missed by 14 to 17 dB.
   * - 18
     - Serious
     - The datasheet said that the run's recorded inputs matched its
       commit, but the sign-off records no file of ``pura/`` or
       ``benches/model/``, so a changed model went unnoticed.
     - ``make signoff`` writes the commit beside each run. The builder
       compares ``pura/`` and ``benches/model/`` with it and names every
       file that differs.
     - ``tests/test_datasheet.py``, with a model file changed, added and
       committed after the run.
   * - 19
     - Moderate
     - The datasheet's netlist column and its sentences about the
       extracted core were fixed text, and the THD caption's 25 uA and
       24 uA were constants.
     - Each row's netlist is read from the run: the netlist column of its
       values.csv and the header of each cell in its benches' netlists.
       The THD caption keeps only figures of the run.
     - ``tests/test_datasheet.py``, with a run that holds a schematic
       block and runs that contradict their values.csv.
   * - 20
     - Moderate
     - The model was compared with the transistors only at each corner's
       own temperature, never at ss and 70 C where noise_hi is worst, and
       the datasheet did not say why the agreement is so close.
     - The comparison also runs at 0 and 70 C at tt and ss, with the block
       simulations repeated there, and model_noise is the worst of all.
       The datasheet gives the OTA's share of the output noise and what
       the 1 dB row cannot see.
     - Row model_noise at ss, which includes 70 C (0.045 dB).
   * - 21
     - Minor
     - This table said that the offset and the sense gates' mismatch were
       carried in the ratio budget, which has neither term, and row 8
       still called model_noise open.
     - Rows 8, 9 and 12 name what covers each case.
     - Reading this table.
   * - 22
     - Serious
     - The hard block could not be placed: pura_bias and pura_rout had no
       layout, the top cell had no layout, abstract or netlist view, and
       the core alone was 74,796 um2 with its MIM bank beside a half-empty
       device row.
     - Every block drawn, the top drawn whole with its LEF and Verilog
       views, stacked MIM and a packed device row, the whole block at most
       0.06 mm2.
     - drc, lvs, pex and lef of the top in ``signoff/pura_top.toml``. The
       front end's rows in ``signoff/pura.toml`` on drawn blocks only. The
       area goal of ``signoff/pura_top.toml`` (at most 60,000 um2), read
       from the top's GDS.
   * - 23
     - Moderate
     - The string's met1 arches added about 220 Ohm to the 60 kOhm path
       and 3 Ohm to the 6 kOhm path (+0.025 dB), which capacitance-only
       extraction, LVS and the centroid test cannot see.
     - Arches sized so that their resistance is in the units' ratio, and
       each range's sense connection on its own wire.
     - The arch-sum test in ``tests/test_layout.py``. The extraction of
       pura_core with wire resistance, recorded in the design notes.
   * - 24
     - Moderate
     - TIN was the met4 top plate of 30 MIM units, open to whatever the
       integrator routes on met5 above.
     - TIN on met4 between plates of T1 or T10 in the stacked bank, and
       met5 under OBS over the bank in the LEF.
     - lef check of ``signoff/pura_top.toml``. The top's extraction.
   * - 25
     - Minor
     - TIN's riser and channel track ran beside AMP's for about 131 um and
       80 um (29 fF).
     - TIN, the Miller node and AMP leave the OTA on the side nearest the
       string, with VSS beside TIN.
     - The core's extraction in ``signoff/pura_core.toml``: TIN to AMP
       coupling of 2.5 fF, recorded in the design notes, section 6.6.

Review of the plan for the hard block and the modes
===================================================

The plan for the hard block and for the two modes, power-down and automatic
range switching, was reviewed by reading it against the specification and
the built circuit's figures before any design work on them. The table gives
each finding with the bench, row, test or run that covers it in this
project. The rows named here are the project's own, in ``signoff/pura.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 26
     - Serious
     - A steady tone just under a release level of VA/2: at the release the
       detector's switched input capacitor holds up to 0.9 of the tone's
       value and the change of SENSE's DC between the ranges, DET peaks
       above VA, and the range flips every 250 ms. A plain pseudo-resistor
       moves the high-pass corner by decades over the corners.
     - A reset switch across the feedback capacitor while EN is low and for
       at least 4 cycles from each switch, a DC path bounded over corners,
       and VR at VA/3 or lower.
     - Bench det prints the high-pass corner at every corner (row
       det_corner). The no-re-attack case is not covered yet: bench
       reattack is written but not run, and ``signoff/pending`` lists it.
   * - 27
     - Serious
     - EN rising with a full-scale tone and the 0.9 H coil: the coil's
       current settles with L/R (0.45 ms), so 1% of full scale takes about
       2.2 ms and a 1 ms wake-up fails at every corner.
     - Electronics within 100 us and the output within 3 ms, with EN at the
       tone's current peak, both ranges, 0.9 H and the offset at 3 sigma.
     - Not covered yet: bench wake is written but not run, and
       ``signoff/pending`` lists it. Row startup_en holds the reference's
       start from an EN edge.
   * - 28
     - Serious
     - With EN low the start-up leg turns on and fights the power-down
       pulls, the comparators' outputs and a released CLK or AUTO float
       into standard-cell inputs, and a running CLK charges the clock tree.
     - A series PMOS in the start-up leg with its kick node held low,
       comparator outputs pulled low by EN, CLK and AUTO gated with EN at
       the controller's inputs, and a keeper on EN.
     - Bench powerdown (controller on the kit's transistors, CLK running,
       held and floating, AUTO floating) and its rows idd_off (tt) and
       idd_off_hot (ff). The planted fault with the start-up leg's series
       PMOS left out is not built, and ``signoff/pending`` says why.
   * - 29
     - Serious
     - HOLD is 8192 cycles, 250 ms of transient on transistors, and a faster
       clock would shrink the blanking and the attack window below the
       toggle's settling.
     - CLK kept at 32.768 kHz in every bench, the hold counter started near
       its end by a bench-only input of the event-driven model, and the
       whole count proved by the RTL testbench.
     - The RTL testbench on the RTL and on the final netlist (rows
       ctl_function and ctl_function_gates). Benches release and hold are
       written but not run, and ``signoff/pending`` lists them.
   * - 30
     - Serious
     - 0.06 mm2 cannot hold the block with the modes.
     - At most 0.075 mm2 once the modes are drawn.
     - The area goal of ``signoff/pura_top.toml`` when the modes are drawn.
   * - 31
     - Minor
     - Each automatic switch steps OUT by the change of the output's DC
       between the ranges.
     - The datasheet gives the step.
     - Bench attack prints out_step_mv; it is not a row yet.
   * - 32
     - Minor
     - A peak above VA for 5 us of a 1 kHz sine is only microvolts over VA.
     - A pulse 5 mV over VA for 5 us.
     - The RTL testbench moves a 5 us ATT pulse across every phase of CLK.
   * - 33
     - Minor
     - An attack from a 60 kOhm range that already clips is followed by the
       overload recovery, not the toggle's settling.
     - Said in the datasheet.
     - Bench overload (datasheet).
   * - 34
     - Serious
     - The reference resistor's foot reached VSS only through the p-well
       under a tap strip that no metal joined to the rail.
     - A metal link from that strip to the VSS rail.
     - ``tests/test_taps.py`` on every drawn cell, and the planted fault
       ``open_foot_link`` of ``signoff/pura_bias.toml``.
   * - 35
     - Serious
     - The beta-multiplier pair had no dummy fingers, so the kit's stress
       model, which Magic's extraction leaves off, moved IREF by +8.8% at
       tt once the drawn diffusion lengths were applied.
     - One continuous diffusion with a dummy finger at each end for the
       pair, the mirrors and the OTA's bias mirror.
     - Bench stress and its row stress_shift (within 2% at every corner),
       and the planted fault ``no_pair_dummies``.
   * - 40
     - Serious
     - A flip-flop at a DC operating point with CLK held takes the solver's
       state, so a range reached through one could be measured in the wrong
       range.
     - The manual path is combinational from the pins, and every bench that
       starts from an operating point prints RANGE_ACT and both gate drives
       and refuses its figures unless each is within 10% of its rail.
     - The locked rows with the controller attached as XSPICE primitives of
       its final netlist, and the gate-drive check in each of their decks.
   * - 41
     - Serious
     - The whole controller on transistors with the front end takes 25 to 35
       minutes for a 20 ms run.
     - The modes' rows run the controller's final netlist event-driven
       through d_cosim, and three short benches keep it on transistors.
     - The table of the benches' CPU time in the design notes, section
       13.2. The locked rows take the final netlist as XSPICE primitives,
       because d_cosim holds no output at a DC solution.
   * - 43
     - Serious
     - VA at ff, 1.6 V, 70 C leaves 0.3 dB for every 3-sigma term, and the
       reference's stress shift is carried by no extraction.
     - VA centred, its 3-sigma budget written before sizing, and VA's row
       held to 1.5 dB less the stress row's limit.
     - Bench det with 30 mismatch samples and its rows. Bench stress and
       row stress_shift. The budget, written after sizing, does not close
       at 3 sigma at ss and ff (design notes, section 12.1).
   * - 46
     - Minor
     - A flow run in the build and again in a bench could report another
       layout than the one placed.
     - The flow runs once, in the build, and the bench reads its final
       database.
     - Bench ctl_flow and its rows.
   * - 47
     - Serious
     - The drawn top cell held no detector or controller, so its mode pins
       reached nothing and the block never started.
     - Both placed and every net wired.
     - LVS of pura_top, and bench top_zt's rows range_ratio and flatness on
       the flat extraction.
