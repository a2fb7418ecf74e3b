# PURA telecoil front end

PURA is a telecoil transimpedance front end for a behind-the-ear hearing-instrument IC in SKY130. The pickup coil is connected between TIN and the reference VREF, and a two-stage OTA holds TIN at a virtual ground, so the coil's current flows into a tapped string of res_high_po unit resistors. The string gives 6 kOhm or 60 kOhm of transimpedance, chosen by the static RANGE pin, and a series output resistor gives the microphone preamplifier's 50 kOhm input a source of about 4 kOhm. It runs from one zinc-air cell (1.1 to 1.6 V, 0 to 70 C). The IP is hand-written SPICE on the kit's devices and has no logic.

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

## 2. Results

The table gives the worst figure of each locked row over the corners and conditions that the row names, from `make check` on commit 45169f7 (2 min 14 s on 8 cores), the same run from which `doc/datasheet.md` takes its minimum, typical and maximum figures. Every row of the front end is simulated on the extracted core (pura_core from its layout, with capacitance), with pura_bias and pura_rout from their schematics. The sign-off table marks these rows "met on the schematic" because those two blocks are not drawn. The startup row simulates pura_bias alone. Rows that are not met or not measured stand in `signoff/pending`.

| Row | Bench | Limit | Worst | Where |
|---|---|---|---|---|
| function_tt | tia | -3 to 3% | -0.79% | tt, 6 kOhm, 0.9 H |
| function | tia | -20 to 20% | -12.2% | ff, 6 kOhm, 0.5 H |
| zt_lo | ac | 5.82 to 6.18 kOhm | 5.953 kOhm | tt |
| zt_hi | ac | 58.2 to 61.8 kOhm | 59.90 kOhm | tt |
| flatness | ac | at most 0.5 dB | 0.043 dB | ss, 60 kOhm, 0.5 H |
| range_ratio | ratio | 19.7 to 20.3 dB | 20.06 dB | ss, 0.5 H |
| range_ratio_mismatch | ratio, 30 samples | 19.7 to 20.3 dB at 3 sigma | 20.00 to 20.10 dB | tt, 0.5 H |
| phase_margin | stab | at least 55 deg | 69.9 deg | ff, 6 kOhm, 0.9 H |
| noise_lo | noise | at most 8 uVrms | 3.45 uVrms | ss, 70 C, 0.5 H |
| noise_hi | noise | at most 35 uVrms | 22.2 uVrms | ss, 70 C, 0.5 H |
| noise_hi_stretch | noise | at most 25 uVrms (stretch) | 22.2 uVrms | ss, 70 C, 0.5 H |
| thd | tia | at most 1% | 0.091% | ss, 6 kOhm, 0.5 H |
| idd | tia | at most 60 uA | 48.0 uA | tt, 60 kOhm |
| startup | startup | at most 100 us | 5.36 us | ss, 1 us ramp |
| model_noise | model | at most 1 dB | 0.060 dB | ss |
| ratio_budget | model | at most 0.3 dB | 0.107 dB | ss |
| toggle_settle | toggle | at most 200 us (stretch) | 75 us | ss, 0.5 H, into 60 kOhm |

The drawn core was redrawn after that run, with its MIM bank stacked (cap_mim_m3_2 over cap_mim_m3_1). On commit c67587a it passes `signoff run signoff/pura_core.toml` with SIGNOFF PASS: no violation in the kit's KLayout deck or Magic's full rules, an LVS match with all 9 ports, a range ratio of the extracted core of 20.052 to 20.063 dB at every corner, and its layout fault caught. The core is 211.4 um by 206.2 um (43 594 um2). Its picture, drawn from the GDS by `make picture`, is below. The bank of 21 stacked positions lies over the device row, which holds, from left to right, the OTA, the nulling resistor, and the range gates under the common-centroid string. The front end's rows in the table above have not been run again as a whole on this core. Its key rows were run once each at their hardest corner (`doc/design_notes.rst`, section 6.7) and moved by at most 0.3 deg of phase margin.

![pura_core layout](doc/img/pura_core.png)

The model rows compare the Python model of errors and noise with the transistors. Its parameters come from block simulations at each corner (the OTA and the range network from their schematics, the unit's spread from the kit's mismatch models), and its output noise is compared with the front end's own .noise on the extracted core. `doc/design_notes.rst`, section 8, gives the parameters and the comparison.

The four planted faults were caught in the same run. Without the start-up kicker (`tests/faults/no_startup_leg.patch`) the reference stays dead at ss and the startup row prints no figure. With the Miller capacitor's top plate wired to stage1 in the layout script (`short_nulling_resistor.patch`) the phase margin fell to 0.5 deg at ff. For the stacked core the same fault is a met1 strip left over the nulling resistor, which gives 0.56 deg at ff (`signoff sim signoff/pura.toml stab --corner ff` on a patched copy). With the OTA's mirror loads written at 0.35 um in its schematic (`short_mirror_loads.patch`) the model's gain in the 6 kOhm range falls several times over and the ratio budget reaches 0.50 dB at ff. With the 6 kOhm unit drawn at 1.41 um (`narrow_unit_one.patch`) the range ratio of the drawn core falls to 14.7 dB.

The blocks' benches were also run outside CI at every crossing of supply, temperature, process and passives (`doc/crossings.rst`), and the mismatch spreads of the ratio and tia benches at ss and ff are kept in `doc/design_notes.rst`. No crossing misses a row.

## 3. Use

Two commands cover normal use. The first runs the whole front end on transistors with the coil model through `signoff sim` and prints transimpedance, flatness, THD and supply current for every run; with no arguments it runs both ranges and both coils at the typical corner. It exits 0 when every run printed its figures with a live reference, whatever the rows say, and fails on a crash, a missing figure or a dead reference.

```
make tia RANGE=hi CORNER=ss VDD=1.1 TEMP=0
make check
```

`make model` runs the model's bench at the typical corner (`CORNER=ss` for another) and prints the parameters it took, its output noise against the transistors in both ranges with both coils, and the range-ratio budget. `make datasheet` builds `doc/datasheet.md` and its plots in `doc/img/` from the last `signoff run` of both configurations and from benches that it runs itself at the typical corner (output impedance, supply rejection, overload recovery and the typical curves). It takes about two and a half minutes and fails when a run or a figure that it needs is missing.

`make check` runs the measurement tests, draws the core into `build/gds/pura_core.gds`, runs `signoff run` on every configuration in `signoff/`, then prints the open items of `signoff/pending` (none at present). `make stab RANGE=lo COIL=0.9` prints the loop gain at 1 kHz and the phase margin. `make core` draws the core and runs its DRC, LVS, extraction and range ratio. `make crossings` and `make mismatch` are the longer runs kept out of CI, and `make picture` redraws the layout's picture.

The project needs the sign-off tool `signoff`, which judges every row against the locked limits at the typical, slow and fast corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

It also needs ngspice, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, GNU make and Python 3 with venv. `make` builds a Python environment in `build/venv` with NumPy, Matplotlib, the KLayout Python module and pytest. `.ci/run` installs what is missing and runs `make check`.

## 4. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file |
| benches/ | ngspice decks, and fixture.inc with the supply, reference, pad and load; model/ holds the decks of the model's block simulations |
| layout/ | core.py, the klayout.db script that draws pura_core |
| pura/ | Measurement code run as the benches' post steps (THD, noise integration, phase margin, settling, overload recovery), the model (model.py) and its bench (blocks.py), the datasheet builder, the figure reader of the make targets, and the crossings and mismatch runs |
| signoff/ | pura.toml and pura_core.toml, the locked limits, and pending |
| crossings/ | The configuration of the crossed corners, kept out of CI |
| tests/ | pytest tests of the measurement code, the model and the datasheet builder, cases/ with their inputs, and faults/ with the planted faults |
| doc/ | The datasheet (generated) with its plots, design review table, design notes, crossings, design failures and the layout picture |
