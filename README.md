# PURA telecoil front end

PURA is a telecoil transimpedance front end for a behind-the-ear hearing-instrument IC in SKY130. The pickup coil is connected between TIN and the reference VREF, and a two-stage OTA holds TIN at a virtual ground, so the coil's current flows into a tapped string of res_high_po unit resistors. The string gives 6 kOhm or 60 kOhm of transimpedance, chosen by the static RANGE pin, and a series output resistor gives the microphone preamplifier's 50 kOhm input a source of about 4 kOhm. It runs from one zinc-air cell (1.1 to 1.6 V, 0 to 70 C). The IP is hand-written SPICE on the kit's devices and has no logic. It is delivered as a hard block: every block is drawn by its own klayout.db script, and the top cell pura is drawn whole, with a LEF abstract and a Verilog view for the integrator.

## 1. Block diagram

The OTA output (AMP) and the force gates' common node (FORCE) are separate ports of the core and are joined in the top level, so the loop can be broken there.

```
                 +----------------------------------------------------------+
                 |  pura_core                                               |
 +-----------+   |  +----------+ AMP           FORCE +---------------+      |
 | pura_bias |---+->| pura_ota |---o (joined in pura) o->| pura_range    |  SENSE  +-----------+
 +-----------+   |  |      INN |<--------+-------------| R1..R10,      |--+----->| pura_rout |--o OUT
   IREF 2 uA     |  | INP      |         |        TIN  | C_LO, C_HI,   |  |      +-----------+
 VREF o----------+->|          |         |             | force and     |  |
                 |  +----------+         |             | sense gates   |  |
 RANGE o---------+-----------------------|------------>|               |  |
                 +-----------------------|-------------+---------------+--+
 TIN o-----------------------------------+---- coil (L + 2 kOhm) to VREF, pad 20 pF
```

The blocks are one subcircuit a file in `spice/`.

| Subcircuit | Ports | Function |
|---|---|---|
| pura_bias | VDD VSS IREF | Beta-multiplier reference in weak inversion with a start-up leg, 2 uA into IREF |
| pura_ota | VDD VSS INP INN OUT IREF | Two-stage Miller OTA, nfet_01v8_lvt input pair, res_high_po nulling resistor |
| pura_range | VDD VSS TIN FORCE SENSE RANGE | Ten-unit string of half strips with two dummies, shunt capacitor arrays, body-tied force and sense gates and their drivers |
| pura_rout | SENSE OUT VSS | Series output resistor |
| pura_core | VDD VSS VREF TIN AMP FORCE SENSE RANGE IREF | pura_ota with pura_range, the drawn core |
| pura | VDD VSS VREF TIN OUT RANGE | Top level, AMP joined to FORCE |

The hard block's views are listed below. The GDS, the LEF and the extracted netlists are built by `make gds` and the sign-off runs, and are not committed.

| View | File | Made by |
|---|---|---|
| SPICE | spice/*.spice | written by hand |
| GDS | build/gds/pura.gds, with its leaves pura_core.gds, pura_bias.gds and pura_rout.gds | layout/pura.py, core.py, bias.py and rout.py |
| LEF | build/lef/pura.lef | layout/pura.py, from its own pin boxes |
| Verilog | verilog/pura.v | written by hand, an empty module with the pins in the subcircuit's order |
| Extracted netlist | build/signoff/pura_top/netlists/pura.spice | `signoff run signoff/pura_top.toml` (Magic, capacitance) |
| Model | pura/model.py | written by hand |

The block is 211.44 um by 259.69 um (54 908 um2, from the bounding box of build/gds/pura.gds), inside the 0.06 mm2 that the architecture's section 11 allows. Its pins are met3 shapes on the block's edge, with TIN, VREF and OUT on the west edge, RANGE on the east edge, and VSS (met3) and VDD (met4) on the south edge. The LEF covers met1 to met4 with obstructions over the whole block except the pins, and met5 over the MIM bank, so that no grid of the integrator's crosses the virtual ground.

## 2. Results

The table gives the worst figure of each locked row over the corners and conditions that the row names, from `CI=true bash .ci/run` (which runs `make check`) on a fresh clone of commit a0cbce5 with an empty HOME, 6 min 38 s on 8 cores. The datasheet (`doc/datasheet.md`) takes its minimum, typical and maximum figures from the same run. An earlier `make check` on commit bf0396b gave the same figures. Every row of the front end is simulated on extracted layouts: pura_bias, pura_core and pura_rout each from its own GDS, extracted by Magic with capacitance, joined by the top level's netlist. The run's values.csv names the configured netlists for every row and no schematic block. The startup row simulates the extracted pura_bias alone, and the model rows come from the model and its block simulations on the extracted core. Rows that are not met or not measured would stand in `signoff/pending`, which is empty.

| Row | Bench | Limit | Worst | Where |
|---|---|---|---|---|
| function_tt | tia | -3 to 3% | -0.79% | tt, 6 kOhm, 0.9 H |
| function | tia | -20 to 20% | -12.2% | ff, 6 kOhm, 0.5 H |
| zt_lo | ac | 5.82 to 6.18 kOhm | 5.953 kOhm | tt |
| zt_hi | ac | 58.2 to 61.8 kOhm | 59.90 kOhm | tt |
| flatness | ac | at most 0.5 dB | 0.043 dB | ss, 60 kOhm, 0.5 H |
| range_ratio | ratio | 19.7 to 20.3 dB | 20.063 dB | ss, 0.5 H |
| range_ratio_mismatch | ratio, 30 samples | 19.7 to 20.3 dB at 3 sigma | 19.993 to 20.098 dB | tt, 0.5 H |
| phase_margin | stab | at least 55 deg | 70.3 deg | ff, 6 kOhm, 0.9 H |
| noise_lo | noise | at most 8 uVrms | 3.45 uVrms | ss, 70 C, 0.5 H |
| noise_hi | noise | at most 35 uVrms | 22.2 uVrms | ss, 70 C, 0.5 H |
| noise_hi_stretch | noise | at most 25 uVrms (stretch) | 22.2 uVrms | ss, 70 C, 0.5 H |
| thd | tia | at most 1% | 0.092% | ss, 6 kOhm, 0.5 H |
| idd | tia | at most 60 uA | 47.8 uA | tt, 60 kOhm |
| startup | startup | at most 100 us | 5.15 us | ss, 1 us ramp |
| model_noise | model | at most 1 dB | 0.045 dB | tt |
| ratio_budget | model | at most 0.3 dB | 0.107 dB | ss |
| toggle_settle | toggle | at most 200 us (stretch) | 76 us | ss, 0.5 H, into 60 kOhm |

Each drawn block has its own configuration of kind analog, which judges its DRC (the kit's KLayout deck and Magic's full rules), its LVS and its extraction, and runs one locked row on its own extraction. All four ended SIGNOFF PASS in the same run, with no DRC violation. The table gives their figures.

| Configuration | Cell | Size (um) | LVS | Wiring | Row | Planted fault |
|---|---|---|---|---|---|---|
| pura_core.toml | pura_core | 211.44 x 206.18 | 51 devices, 9 ports | 5 236 fF | range_ratio 20.052 to 20.063 dB | narrow_unit_one: ratio 14.7 dB |
| pura_bias.toml | pura_bias | 153.69 x 29.01 | 24 devices, 3 ports | 548 fF | startup 5.15 us at ss | open_kick_via: no start at ss |
| pura_rout.toml | pura_rout | 39.23 x 10.15 | 3 devices, 3 ports | 5.3 fF | zt_lo 5.953 kOhm | narrow_output_resistor: 5.537 kOhm |
| pura_top.toml | pura | 211.44 x 259.69 | 78 devices, 6 ports | 5 854 fF | noise_hi 22.2 uVrms at ss, 70 C | open_iref_wire: LVS mismatch |

The top's configuration also checks the LEF (six pins, each on its own net's metal, and no metal outside a PIN or OBS) and holds the block's area to 60 000 um2 as a goal. Its row runs the noise bench on the whole block extracted flat, with the wiring between the blocks. The core's MIM bank is stacked (cap_mim_m3_2 over cap_mim_m3_1) north of the device row, with TIN on the middle met4 between plates of T1 or T10. The string's arches give the 60 kOhm path ten times the wire squares of the 6 kOhm path (1681.1 against 168.1), and one extraction of the core with wire resistance, run once outside CI, reads a range ratio of 20.044 dB at tt against 20.053 dB with capacitance only (the design notes, section 6.5, give the command). The picture of the whole block, drawn from the GDS by `make picture`, is below. The core lies over a strip that holds the output resistor and the reference, with the channel and the supply rails of the top cell between and under them.

![pura layout](doc/img/pura.png)

The model rows compare the Python model of errors and noise with the transistors. Its parameters come from block simulations at each corner on the extracted core, reached only through its ports: the OTA's gain, bandwidth and noise with AMP joined to FORCE and the loop opened at TIN (held at the test source through 1 F), and the gates' resistances with AMP left open and FORCE driven. The unit's spread comes from the kit's mismatch models. Its output noise is compared with the front end's own .noise at each corner's temperature and, at tt and ss, also at 0 and 70 C. The design notes, section 8, give the parameters and the comparison.

The three planted faults of the front end were caught in the same run. With the start-up kicker's drain left off the mirror gates in the reference's layout and schematic alike (`tests/faults/no_startup_leg.patch`), the reference stays dead at ss and the startup row prints no figure. With a met1 strip left over the nulling resistor in the core's layout (`short_nulling_resistor.patch`), the phase margin falls to 0.56 deg at ff. With the OTA's mirror loads at 0.35 um in the layout and the schematic alike (`short_mirror_loads.patch`), which LVS accepts, the ratio budget reaches 0.49 dB at ff.

The blocks' benches were run outside CI at every crossing of supply, temperature, process and passives (the Crossings document), and the mismatch spreads of the ratio and tia benches at ss and ff are kept in the design notes, section 5. Both runs were made on the earlier core (commit 4551cb8), with pura_bias and pura_rout from their schematics, and were not repeated on the drawn hard block. No crossing missed a row there.

## 3. Use

Two commands cover normal use. The first runs the whole front end on transistors with the coil model through `signoff sim` and prints transimpedance, flatness, THD and supply current for every run; with no arguments it runs both ranges and both coils at the typical corner. It exits 0 when every run printed its figures with a live reference, whatever the rows say, and fails on a crash, a missing figure or a dead reference.

```
make tia RANGE=hi CORNER=ss VDD=1.1 TEMP=0
make check
```

`make model` runs the model's bench at the typical corner (`CORNER=ss` for another) and prints the parameters it took, its output noise against the transistors in both ranges with both coils, and the range-ratio budget. `make datasheet` builds `doc/datasheet.md` and its plots in `doc/img/` from the last `signoff run` of every configuration and from benches that it runs itself at the typical corner (output impedance, supply rejection, overload recovery and the typical curves). It takes about three minutes and fails when a run or a figure that it needs is missing.

`make check` runs the measurement tests, draws the leaves and the top cell (`make gds`: build/gds/ and build/lef/pura.lef), runs `signoff run` on every configuration in `signoff/`, then prints the open items of `signoff/pending` (none at present). `make stab RANGE=lo COIL=0.9` prints the loop gain at 1 kHz and the phase margin. `make core` draws every block and the top and runs the four drawn configurations (DRC, LVS, extraction, LEF and their rows). `make crossings` and `make mismatch` are the longer runs kept out of CI, and `make picture` redraws the pictures of the core and of the whole block.

The project needs the sign-off tool `signoff`, which judges every row against the locked limits at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with venv. `make` builds a Python environment in `build/venv` with NumPy, Matplotlib, the KLayout Python module and pytest. `.ci/run` installs what is missing and runs `make check`.

## 4. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file |
| benches/ | ngspice decks, and fixture.inc with the supply, reference, pad and load; model/ holds the decks of the model's block simulations |
| layout/ | The klayout.db scripts core.py, bias.py and rout.py (one a drawn block), pura.py (the top cell and its LEF), and kit.py with the kit's layers and primitives that they share |
| verilog/ | pura.v, the Verilog view of the hard block |
| pura/ | Measurement code run as the benches' post steps (THD, noise integration, phase margin, settling, overload recovery), the model (model.py) and its bench (blocks.py), the datasheet builder, the figure reader of the make targets, and the crossings and mismatch runs |
| signoff/ | pura.toml (the front end), pura_core.toml, pura_bias.toml, pura_rout.toml and pura_top.toml (the drawn blocks and the hard block), the locked limits, and pending |
| crossings/ | The configuration of the crossed corners, kept out of CI |
| tests/ | pytest tests of the measurement code, the model, the layout scripts and the datasheet builder, cases/ with their inputs, and faults/ with the planted faults |
| doc/ | The datasheet (generated) with its plots, design review table, design notes, crossings, design failures and the layout pictures |
