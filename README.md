# PURA telecoil front end

PURA is a telecoil transimpedance front end for a behind-the-ear hearing-instrument IC in SKY130. The pickup coil is connected between TIN and the reference VREF, and a two-stage OTA holds TIN at a virtual ground, so the coil's current flows into a tapped string of res_high_po unit resistors. The string gives 6 kOhm or 60 kOhm of transimpedance, and a series output resistor gives the microphone preamplifier's 50 kOhm input a source of about 4 kOhm. It runs from one zinc-air cell (1.1 to 1.6 V, 0 to 70 C). The range is chosen by the RANGE pin, or, with AUTO high, by a detector and a clocked controller that switch to the 6 kOhm range on a strong field and back after a hold time. EN powers the block down and releases OUT near VREF. The analog blocks are hand-written SPICE on the kit's devices, and the controller is SystemVerilog hardened by the OpenROAD flow. Every block is drawn, and the top cell places the reference, the core, the output resistor, the detector and the controller's hardened layout (section 2.3).

## 1. Block diagram

The OTA output (AMP) and the force gates' common node (FORCE) are separate ports of the core and are joined in the top level, so the loop can be broken there.

```
                 +----------------------------------------------------------+
                 |  pura_core                                               |
 +-----------+   |  +----------+ AMP           FORCE +---------------+      |
 | pura_bias |---+->| pura_ota |---o (joined in pura) o->| pura_range    |  SENSE  +-----------+
 +-----------+   |  |      INN |<--------+-------------| R1..R10,      |--+----->| pura_rout |--o OUT
  IREF 2 uA |    |  | INP      |         |        TIN  | C_LO, C_HI,   |  |      +-----------+
  IDET 1 uA |    |  |          |         |             | force and     |  |
 VREF o-----|----+->|          |         |             | sense gates   |  |
            |    |  +----------+         |             |               |  |
            |    +-----------------------|-------------+---------------+--+
            |                            |               ^ SEL_LO, SEL_HI  |
            |    +----------+            |               |                 |
            +--->| pura_det |<---------------------------|-----------------+  SENSE
                 |  ATT REL |--------> +----------+      |
                 +----------+<--RST----| pura_ctl |------+----------------o RANGE_ACT
                                       +----------+
 TIN o----------------------------+    RANGE AUTO EN CLK o
                                  +---- coil (L + 2 kOhm) to VREF, pad 20 pF
```

The blocks are one subcircuit a file in `spice/`, and the controller is `rtl/pura_ctl.sv`.

| Subcircuit | Ports | Function |
|---|---|---|
| pura_bias | VDD VSS IREF IDET EN | Beta-multiplier reference in weak inversion with a start-up leg, 2 uA into IREF and 1 uA into IDET; EN low turns every branch off |
| pura_ota | VDD VSS INP INN OUT IREF | Two-stage Miller OTA, nfet_01v8_lvt input pair, res_high_po nulling resistor |
| pura_range | VDD VSS TIN FORCE SENSE SEL_LO SEL_HI | Ten-unit string of half strips with two dummies, shunt capacitor arrays, body-tied force and sense gates; SEL_LO closes the 6 kOhm gates and SEL_HI the 60 kOhm gates, and both low open every gate |
| pura_rout | SENSE OUT VSS | Series output resistor |
| pura_core | VDD VSS VREF TIN AMP FORCE SENSE SEL_LO SEL_HI IREF | pura_ota with pura_range, the drawn core |
| pura_det | VDD VSS VREF SENSE IDET EN AUTO SEL RST ATT REL | Capacitive-feedback amplifier at SENSE (gain 1 or 10 with the range) and the comparators ATT (VA) and REL (VR = VA/4); runs while EN and AUTO are high |
| pura_ctl | CLK EN AUTO RANGE ATT REL SEL_LO SEL_HI RANGE_ACT RST | Range controller: manual select from the pins, attack, counted release, detector reset; written by the flow as SPICE on the kit's cells |
| pura | VDD VSS VREF TIN OUT RANGE AUTO EN CLK RANGE_ACT | Top level, AMP joined to FORCE |

The pins of the top level are given below. Each digital input is a CMOS level at VDD.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Zinc-air cell, 1.1 to 1.6 V |
| VREF | input | Common-mode reference from the host, 0.6 V, and the coil's return |
| TIN | input | Coil input, held at VREF by the loop |
| OUT | output | Output to the preamplifier, referred to VREF |
| RANGE | input | Manual range, low for 6 kOhm and high for 60 kOhm |
| AUTO | input | Low: RANGE selects the range. High: the detector and the controller select it |
| EN | input | High: the front end runs. Low: power-down (weak pull-down on EN). OUT is released while it stays near VREF (the released rows hold it at VREF's level); near either rail, junctions in the sense path conduct and OUT is not released. |
| CLK | input | Controller clock from the host, 32.768 kHz |
| RANGE_ACT | output | The range in use, high for 60 kOhm |

The controller's manual path is combinational from the pins (SEL_HI is EN and, with AUTO low, RANGE), so no flip-flop lies between RANGE and the gates. With AUTO high, the first ATT peak in the 60 kOhm range switches to 6 kOhm within 3 cycles of CLK, and 8192 cycles with no REL switch back. Each switch holds the detector's feedback capacitor in reset for 4 cycles, during which ATT and REL are ignored. After EN rises the controller starts in the 6 kOhm range.

The hard block's views are listed below. The GDS, the LEF and the extracted netlists are built by `make gds` and the sign-off runs, and are not committed.

| View | File | Made by |
|---|---|---|
| SPICE | spice/*.spice | written by hand |
| Controller | build/ctl/: the flow's 6_final.odb, 6_final.gds and 6_final.v, the SPICE netlist pura_ctl.spice on the kit's cells, the XSPICE model ctl_xspice.inc and the d_cosim model ctl_cosim.vvp | `make ctl`: the OpenROAD flow under $FLOW_HOME (flow/config.mk), then pura/ctl_netlist.py and pura/ctl_xspice.py |
| GDS | build/gds/pura.gds, with its leaves pura_core.gds, pura_bias.gds, pura_rout.gds, pura_det.gds and pura_ctl.gds (a copy of the flow's 6_final.gds) | layout/pura.py, core.py, bias.py, rout.py and det.py, and the flow |
| LEF | build/lef/pura.lef | layout/pura.py, from its own pin boxes |
| Verilog | verilog/pura.v | written by hand, an empty module with the pins in the subcircuit's order |
| Extracted netlist | build/signoff/pura_top/netlists/pura.spice | `signoff run signoff/pura_top.toml` (Magic, capacitance) |
| Model | pura/model.py | written by hand |

The drawn top cell places the five leaves: the core over a strip of the output resistor and the reference, and east of them the detector with the controller above it, inside a ring of substrate taps. Its outline is 322.00 um by 277.44 um (89 336 um2), a whole number of standard-cell sites. Its pins are on the block's edge, with TIN, VREF and OUT on the west edge, RANGE, AUTO, EN, CLK and RANGE_ACT (met3) on the east edge, and VSS (met3) and VDD (met4) on the south edge. The LEF covers met1 to met4 with obstructions over the whole block except the pins, and met5 over the MIM bank.

## 2. Results

The tables below come from `signoff run` of each configuration, pura.toml on commit 0ff8864 (14 min of wall time on 8 cores, shared with other runs) and the drawn blocks on commit 90deb2b, which holds the same circuits and benches. The front end's rows simulate pura_bias, pura_core and pura_rout from their extractions (Magic, capacitance) and pura_det from its schematic, because this configuration does not take the detector's layout yet (`signoff/pending`); the run's values.csv therefore says "schematic" for every row that holds the detector. The controller enters every bench as its final netlist, in one of three forms (section 2.2). The datasheet (`doc/datasheet.md`) still comes from the run of commit a0cbce5, before the modes, and has not been rebuilt.

### 2.1 Locked rows

The table gives the worst figure of each locked row over the corners and conditions that the row names, with the detector and the controller attached, EN high, AUTO low and CLK held.

| Row | Bench | Limit | Worst | Where |
|---|---|---|---|---|
| function_tt | tia | -3 to 3% | -0.79% | tt, 6 kOhm, 0.9 H |
| function | tia | -20 to 20% | -12.2% | ff, 6 kOhm, 0.5 H |
| zt_lo | ac | 5.82 to 6.18 kOhm | 5.953 kOhm | tt |
| zt_hi | ac | 58.2 to 61.8 kOhm | 59.90 kOhm | tt |
| flatness | ac | at most 0.5 dB | 0.043 dB | ss, 60 kOhm, 0.5 H |
| range_ratio | ratio | 19.7 to 20.3 dB | 20.063 dB | ss, 0.5 H |
| range_ratio_mismatch | ratio, 30 samples | 19.7 to 20.3 dB at 3 sigma | 20.011 to 20.097 dB | tt, 0.5 H |
| phase_margin | stab | at least 55 deg | 69.3 deg | ff, 6 kOhm, 0.9 H |
| noise_lo | noise | at most 8 uVrms | 3.45 uVrms | ss, 70 C, 0.5 H |
| noise_hi | noise | at most 35 uVrms | 22.2 uVrms | ss, 70 C, 0.5 H |
| noise_hi_stretch | noise | at most 25 uVrms (stretch) | 22.2 uVrms | ss, 70 C, 0.5 H |
| thd | tia | at most 1% | 0.092% | ss, 6 kOhm, 0.5 H |
| idd | tia | at most 60 uA | 48.9 uA | tt, 60 kOhm |
| startup | startup | at most 100 us | 5.84 us | ss, 1 us ramp |
| model_noise | model | at most 1 dB | 0.045 dB | tt |
| ratio_budget | model | at most 0.3 dB | 0.107 dB | ss |
| toggle_settle | toggle | at most 200 us (stretch) | 75 us | ss, 0.5 H |

In that run the stretch row toggle_settle printed no figure at ff, because the controller's model then switched each select's 1.2 pF of range gates in 0.13 ns, its edge having been taken into 20 fF, and the cell current's spike tripped the bench's dead-reference check. The model's edges are now taken into each output's load, and `signoff sim signoff/pura.toml toggle --corner ff` on commit 170d824 gives 4 us at ff.

### 2.2 The modes' rows

The modes' rows are the project's own, in `signoff/pura.toml`. The detector's rows run its block bench on its schematic with the reference's schematic, the controller's rows run its testbench and read its flow's final database, and the power-down rows run the front end with the controller on the kit's transistors.

| Row | Bench | Limit | Worst | Where |
|---|---|---|---|---|
| stress_shift | stress | within 2% | -1.34% | ss |
| startup_en | startup_en | at most 100 us | 5.37 us | ss |
| det_attack_100, _1k, _5k | det | 41.2 to 55.9 mV | 41.43 mV, 55.05 mV | ss 1 kHz, ff 5 kHz |
| det_attack mismatch | det, 30 samples | 41.2 to 55.9 mV at 3 sigma | 41.67 to 51.22 mV | tt |
| det_hysteresis | det | at least 9.54 dB | 11.51 dB | ss |
| det_gain_lo | det | 9.7 to 10.3 | 10.04 | ff |
| det_corner | det | at most 20 Hz | 9.89 Hz | ff |
| det_kick | det | at most 100 uV | 5.74 uV | ff |
| det_idd | det | at most 3 uA | 2.01 uA | tt |
| ctl_function, ctl_function_gates | ctl_rtl, ctl_gates | no failure | 0 of 561 426 cycles | RTL and final netlist |
| ctl_setup, ctl_hold | ctl_flow | at least 0 | 30 492 ns, 0.19 ns | ss_n40C_1v28 and ff, 5% derate |
| ctl_route, ctl_pin_gates | ctl_flow | none | 0, 0 | final route |
| ctl_event_model, ctl_xspice_model | ctl_event, ctl_xspice | no failure | 0, 0 | tt |
| idd_off | powerdown | at most 100 nA | 2.55 nA | tt, CLK running, held or floating |
| idd_off_hot | powerdown | at most 1 uA | 132 nA | ff, 1.6 V, 70 C |
| released_vref, _vdd, _vss | released | at least 1 MOhm | 312, 185, 150 MOhm | tt, ff, ss |

The released rows hold OUT at VREF's level. OUT is released only while it stays near VREF, as the pin table's EN row in section 1 says.

The automatic range benches (attack, release, hold, reattack, turnon, wake) are written with their post step, but they are not rows yet, and `signoff/pending` lists them with the planted faults that wait for them. The design notes, section 13, give the reasons and the CPU time of each kind of run.

### 2.3 Drawn blocks

Each drawn block has its own configuration of kind analog, which judges its DRC (the kit's KLayout deck and Magic's full rules), its LVS and its extraction, and runs its rows on its own extraction. The rows are locked except the detector's, which is the front end's attack row at 1 kHz with the same limit. pura_core, pura_bias, pura_rout and pura_det ended SIGNOFF PASS. pura_top ends SIGNOFF OPEN: every check and row passes, and only its area goal, which stands in `signoff/pending`, is missed. The rows of pura_det below come from `signoff run` of its configuration on commit 251fda9, those of pura_top on commit 35620b2, and the others from the run named in section 2.

| Configuration | Cell | Size (um) | Wiring | Row | Planted fault |
|---|---|---|---|---|---|
| pura_core.toml | pura_core | 211.44 x 206.18 | 5 258 fF | range_ratio 20.052 to 20.063 dB | narrow_unit_one, caught |
| pura_bias.toml | pura_bias | 167.45 x 34.96 | 851 fF | startup 5.84 us at ss | open_kick_via and open_foot_link, caught |
| pura_rout.toml | pura_rout | 39.23 x 10.15 | 5.3 fF | zt_lo 5.953 kOhm | narrow_output_resistor, caught |
| pura_det.toml | pura_det | 92.23 x 174.60 | 2 287 fF | det_attack_1k 41.63 mV at ss | none |
| pura_top.toml | pura | 322.00 x 276.74 | 9 703 fF | noise_hi 22.24 uVrms at ss, 70 C; range_ratio 20.052 to 20.063 dB; flatness 0.043 dB at most | open_iref_wire, caught |

The top's configuration also checks the LEF (ten pins, each on its own net's metal, and no metal outside a PIN or OBS) and holds the block's area to 75 000 um2 as a goal, which the block misses at 89 109 um2 (its bounding box). Its rows run on the whole block extracted flat, with the detector and the controller on the kit's transistors, EN high, AUTO low and CLK held: the locked noise row, and the range ratio at 1 kHz and the flatness from 100 Hz to 10 kHz of bench top_zt, which reads both ranges in one run at every corner with both coils. LVS matches 1 658 devices and the ten ports. The core's MIM bank is stacked (cap_mim_m3_2 over cap_mim_m3_1) north of the device row, with TIN on the middle met4 between plates of T1 or T10. The string's arches give the 60 kOhm path ten times the wire squares of the 6 kOhm path (1681.1 against 168.1), and one extraction of the core with wire resistance, run once outside CI, reads a range ratio of 20.044 dB at tt against 20.053 dB with capacitance only (the design notes, section 6.5, give the command). The picture of the whole block, drawn from the GDS by `make picture`, is below. The core lies over a strip that holds the output resistor and the reference, with the channel and the supply rails of the top cell between and under them, and the detector and the controller stand east of them.

![pura layout](doc/img/pura.png)

The model rows compare the Python model of errors and noise with the transistors. Its parameters come from block simulations at each corner on the extracted core, reached only through its ports: the OTA's gain, bandwidth and noise with AMP joined to FORCE and the loop opened at TIN (held at the test source through 1 F), and the gates' resistances with AMP left open and FORCE driven. The unit's spread comes from the kit's mismatch models. Its output noise is compared with the front end's own .noise at each corner's temperature and, at tt and ss, also at 0 and 70 C. The design notes, section 8, give the parameters and the comparison.

The planted faults of the front end were caught in the same run. With the start-up kicker's drain left off the mirror gates in the reference's layout and schematic alike (`tests/faults/no_startup_leg.patch`), the reference stays dead at ss and the startup row prints no figure. With a met1 strip left over the nulling resistor in the core's layout (`short_nulling_resistor.patch`), the phase margin falls to 0.56 deg at ff. With the OTA's mirror loads at 0.35 um in the layout and the schematic alike (`short_mirror_loads.patch`), which LVS accepts, the ratio budget reaches 0.49 dB at ff. With the beta-multiplier pair's dummy fingers left out in the layout and the schematic alike (`no_pair_dummies.patch`), the stress row fails (a hand run of the patched copy read +6.5% at tt). With the attack given a second synchroniser stage in the RTL (`ctl_attack_late.patch`), the controller's testbench fails.

The crossings and mismatch runs below predate the modes. The blocks' benches were run outside CI at every crossing of supply, temperature, process and passives (the Crossings document), and the mismatch spreads of the ratio and tia benches at ss and ff are kept in the design notes, section 5. Both runs were made on the earlier core (commit 4551cb8), with pura_bias and pura_rout from their schematics, and were not repeated on the drawn hard block. No crossing missed a row there.

## 3. Use

Two commands cover normal use. The first runs the whole front end on transistors with the coil model through `signoff sim` and prints transimpedance, flatness, THD and supply current for every run; with no arguments it runs both ranges and both coils at the typical corner. It exits 0 when every run printed its figures with a live reference, whatever the rows say, and fails on a crash, a missing figure or a dead reference.

```
make tia RANGE=hi CORNER=ss VDD=1.1 TEMP=0
make check
```

`make model` runs the model's bench at the typical corner (`CORNER=ss` for another) and prints the parameters it took, its output noise against the transistors in both ranges with both coils, and the range-ratio budget. `make datasheet` builds `doc/datasheet.md` and its plots in `doc/img/` from the last `signoff run` of every configuration and from benches that it runs itself at the typical corner (output impedance, supply rejection, overload recovery and the typical curves). It takes about three minutes and fails when a run or a figure that it needs is missing.

`make check` runs the measurement tests, runs the controller's OpenROAD flow once and writes its views (`make ctl`: build/ctl/), draws the leaves and the top cell (`make gds`: build/gds/ and build/lef/pura.lef), runs `signoff run` on every configuration in `signoff/`, then prints the open items of `signoff/pending`. `make stab RANGE=lo COIL=0.9` prints the loop gain at 1 kHz and the phase margin. `make core` draws every block and the top and runs the five drawn configurations (DRC, LVS, extraction, LEF and their rows). `make crossings`, `make mismatch` and `make ctl-transistors` (the controller alone on the kit's transistors at ss, about half an hour of CPU) are the longer runs kept out of CI, and `make picture` redraws the pictures of the core and of the whole block.

The project needs the sign-off tool `signoff`, which judges every row against the locked limits at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice (with its XSPICE code models and the Icarus shim of d_cosim), Icarus Verilog, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT` with sky130_fd_sc_hd, GNU make and Python 3 with venv. `make` builds a Python environment in `build/venv` with NumPy, Matplotlib, the KLayout Python module and pytest. `.ci/run` installs what is missing and runs `make check`.

## 4. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file |
| rtl/ | pura_ctl.sv, the range controller |
| flow/ | The OpenROAD flow's design configuration, constraints, pin placement and power grid of pura_ctl, and the script that writes its netlist with power pins |
| benches/ | ngspice decks; fixture.inc with the supply, reference, pad and load, manual.inc with the mode pins of the manual range, the controller's three includes (ctl_logic.inc, ctl_event.inc, ctl_cells.inc) and the d_cosim wrapper ctl_cosim.v; model/ holds the decks of the model's block simulations |
| layout/ | The klayout.db scripts core.py, bias.py, rout.py and det.py (one a drawn block), pura.py (the top cell and its LEF), and kit.py with the kit's layers and primitives that they share |
| verilog/ | pura.v, the Verilog view of the hard block |
| pura/ | Measurement code run as the benches' post steps (THD, noise integration, phase margin, settling, overload recovery), the model (model.py) and its bench (blocks.py), the datasheet builder, the figure reader of the make targets, and the crossings and mismatch runs |
| signoff/ | pura.toml (the front end), pura_core.toml, pura_bias.toml, pura_rout.toml, pura_det.toml and pura_top.toml (the drawn blocks and the hard block), the locked limits, and pending |
| crossings/ | The configuration of the crossed corners, kept out of CI |
| tests/ | pytest tests of the measurement code, the model, the layout scripts, the controller's netlist writers and the datasheet builder, ctl/ with the controller's self-checking testbench, cases/ with their inputs, and faults/ with the planted faults |
| doc/ | The datasheet (generated) with its plots, design review table, design notes, crossings, design failures and the layout pictures |
