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
