# celgm

celgm is the constant-gm bias and distribution IP of the continuous-time ΔΣ modulator in an optical-link
receiver. It is built in IHP SG13G2 with sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 125 °C.
A beta multiplier with an rppd source resistor holds the product of a replica transconductor's gm and an
on-chip resistance R constant, so the modulator's gm-C time constants follow R·C alone. A bank of
low-voltage cascode mirrors sinks six 20 µA outputs for the transconductor tails and the DAC references.
A production tester reads gm·R at the TESTI pad as a ratio of three currents, so no absolute resistor or
current has to be known.

```
           vdd ──┬───────────────┬────────────────┬─────────────────┐
                 │               │                │                 │
          ┌──────┴─────┐  ┌──────┴──────┐  ┌──────┴──────┐   ┌──────┴──────┐
 pd ─────►│ startup    ├─►│ core        │VP│ bank        │ 8 │ test        ├──► testi
          │ inject A   │  │ M1 M2 R_S   ├─►│ PMOS feed   ├──►│ replica pair├──► tail_i1 tail_i2
          └────────────┘  │ MP1 MP2 Cc  │  │ LV cascode  │   │ step string ├──► tail_q1 tail_q2
                          └──┬────▲─────┘  │ 8 sinks     │   │ TG mux      ├──► dac_i dac_q
                           A,B    │VP      └─────────────┘   └──────▲──────┘
                          ┌──▼────┴──┐                              │ switch controls
                          │ ota      │            pd, tsel ──► ┌────┴──────────┐
                          └──────────┘                         │ decode (RTL)  │
                                                               └───────────────┘
```

## How it works

M1 is two units and M2 is eight times M1 on R_S, ten rppd units. A unit of M1 and M2 is nine replica devices,
three in series of three in parallel, which has nine times the replica device's area at its W/L and keeps the
mismatch of gm·R near 0.8%. The NMOS-input OTA (four 10/8 µm fingers a side) drives the PMOS gate line VP so
that the drains of M1 and M2 sit within about 1 mV of each other, which removes the PMOS channel-length
modulation from the current. MP1 and MP2 are eight 10/4 µm fingers each, and every copy of VP uses the same
finger. The loop is compensated by 1.9 pF from VP to B with a 65 kΩ nulling resistor and by 7.8 pF on A. The
replica device, the transconductor that the modulator is built from, is five 1.5/1 µm units at 10 µA, a fifth
of M1's inversion coefficient, which holds gm·R within about −0.5 and +1.6% of typical over the corners. R is
eleven units of R_S's rppd, so gm·R is 1.22 at typical. An injection start-up pulls current into M1 until the
core runs, and then draws only its sense current.

The bank copies the core through a PMOS feed into its own low-voltage cascode reference. Its sinks are four
10/4 µm units each near gm/ID 15, drawn about one common centroid, and they keep 1% of their current down to
0.32 V when slow and hot, so the DAC's reference diode still finds them in compliance. The test block holds the
replica pair, the step resistor R_t = R/22 and the transmission gates that steer one branch to TESTI. In codes
7 to 9 it wakes: a local mirror feeds the pair's gate bias, a servo holds the pair's tail at seven twelfths of
drain A, and a follower holds drain B at drain A. Outside those codes the test block is idle. Its gate line then
sits at vdd and the replica pair holds its tail from drain A, so its two bank sinks stay in saturation, and on
waking the servo walks them down to their working levels over about a microsecond. The other outputs therefore
move by less than 0.1% when the block wakes from code 0 into code 7 and idles from code 9 back into code 0, the
order in which the `gmr` bench steps. Waking straight from code 0 into code 9 moves them by more than 0.1% (0.17%
at fast, −40 °C). The decoder is placed and routed by the OpenROAD flow as part of the build, and the benches
simulate its final netlist as the kit cells' transistors. Its ports are unbuffered and its 45 signal pins lie on
its west edge, facing the test block. The `top` bench holds its share of the power-down current at 0.4 µA with
TSEL at 0, through a copy of the routed decoder on the same controls, fed from a supply of its own. With TSEL at
3, 7, 11, 14 or 15 the decoder draws more than 0.4 µA in power-down at the fast corner and 125 °C (at most
0.434 µA), while the whole IP stays under the specification's 2 µA at every code. The copy draws the cells' own
current but not the gate leakage of the switches that the real decoder drives, which the `shares` bench's split
supplies put at 4 nA at the fast corner and 125 °C. The figures in this section come from the CI run named under
Results (every analog block extracted) and the spread of gm·R from `make scan`. The figures for waking into code 9
and for power-down at other codes come from `signoff sim` runs on commit dd7d35f, of a scratch copy of the `gmr`
deck that selects code 9 from code 0 and of the whole IP's `.op` in power-down at each code.

The sizing of the core is in `doc/core_sizing.rst`, the review of the plan in `doc/design_review.rst`,
the crossed corners in `doc/crossed_corners.md`, and each design failure met on the way in `doc/notes/`.

## Simulating celgm in the modulator

An integrator can run `.op`, `.ac` and `.noise` of the modulator with celgm inside. The `op` bench solves the
whole IP with its loads and a client on `tail_i1` in code 0, in power-down and in code 7, with no nodeset and no
shunt resistor, at typical, slow and fast and at both temperature ends. It fails if any mode falls back to
ngspice's transient operating point. Newton alone does not converge from the zero start, and ngspice's default
dynamic gmin stepping reaches every mode, so no nodeset is needed. In power-down, every node between a cut and an
off device is tied to the rail on the far side of the cut. The core's foot is the exception, and M1 and M2, with
their gates at vdd, hold it just under vdd (`doc/notes/powerdown-dc-paths.md`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `pd` | input | power-down, active high |
| `tsel3`..`tsel0` | input | test select, code 0 is normal operation |
| `testi` | analog | test pad, held by the tester at 0.5 to 0.8 V |
| `tail_i1`, `tail_i2`, `tail_q1`, `tail_q2` | sink | 20 µA tails of the I and Q transconductors |
| `dac_i`, `dac_q` | sink | 20 µA references of the I and Q DACs |

## Test modes

| TSEL | TESTI carries | Others |
|---|---|---|
| 0, 10 to 15 | nothing | all outputs on their pins, test block idle |
| 1 to 6 | `tail_i1`, `tail_i2`, `tail_q1`, `tail_q2`, `dac_i`, `dac_q`, taken off its pin | other outputs on their pins, test block idle |
| 7 | replica drain A, step +ΔV | test block awake, drain B follows drain A |
| 8 | replica drain A, step −ΔV | test block awake, drain B follows drain A |
| 9 | the test reference current I_t | test block awake, replica drain A at vdd |

The tester holds TESTI at 0.8 V for codes 7 to 9 and computes gm·R = 22·(I7 − I8)/I9. The test block wakes
on entering code 7, so the first reading waits longer than the others (`doc/tester.rst`).

## Results

The figures below come from the clean-clone CI run of commit d4dcb2e. The seven block configurations ended
SIGNOFF PASS and `signoff/celgm.toml` SIGNOFF OPEN, with `gmr_mismatch` unmet and listed in `signoff/pending`.
Every analog block (core, OTA, start-up, bank, test block, servo and follower) is simulated from its extracted
layout (capacitance only), and the decoder's kit cells from their SPICE netlists. The wires between the blocks
are still estimates until the macro is assembled. Where a row is judged at several corners, the figure is the worst one and the corner is named.
The datasheet (`doc/datasheet.rst`) has every row with its run, the errors before trim, the outputs' compliance
and the model; the tester procedure is `doc/tester.rst`.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| gm·R at typical | 1.10 to 1.30 | 1.2252 | `gmr` |
| gm·R over corners, both temperature ends | within 6% of typical (stretch 4%) | 1.2213 (fast, −40 °C, −0.31%) to 1.2497 (slow, 125 °C, +2.00%) | `gmr` |
| model gm·R against the transistors | ±1.5% | −0.62% (typical, −40 °C) to +0.07% | `model` |
| client's gm from the step against its `.ac` gm, both temperature ends (project) | ±0.1% | −0.011% (fast, −40 °C) | `gmr` |
| V(A) − V(B) (project) | ±3 mV | 1.10 mV (slow, 125 °C) | `gmr` |
| tester's read against the client (project) | ±1% | −0.37% (typical, 125 °C) | `gmr` |
| replica tail voltage (project) | 0.38 V | 0.450 V (slow, −40 °C) | `gmr` |
| replica drain A's V_DS (project) | 0.3 V | 0.321 V (slow, 125 °C) | `gmr` |
| outputs' move while the test block wakes from code 0 into code 7 and idles from code 9 into code 0 (project) | 0.1% | 0.075% (fast, −40 °C); waking straight into code 9 moves them by more than 0.1% | `gmr` |
| worst output against 20 µA | 2% | 0.15% | `top` |
| worst output against the mean of six, both temperature ends | 1% | 0.28% (slow, 125 °C) | `top` |
| start-up after the supply passes 1.08 V, both temperature ends | 2 µs | 0 µs at every corner (settled before t0); smallest final current 12.9 µA (fast, −40 °C) | `top` |
| restart after power-down release (project) | 2 µs | 0.78 µs (fast) | `top` |
| supply current, outputs included | 400 µA | 231 µA | `top` |
| power-down supply current, fast corner | 2 µA | 1.35 µA | `top` |
| decoder's share of it with TSEL at 0, through a copy (project) | 0.4 µA | 0.378 µA; TSEL at 3, 7, 11, 14 and 15 exceed 0.4 µA | `top` |
| σ(ΔI/I), `tail_i1` against `dac_q` | 1.5% | 0.68% (30 samples) | `mismatch` |
| σ(gm·R)/gm·R before trim (project) | 1% | **1.097% (30 samples), unmet**; 0.791% over 300 samples (`signoff sim`, commit de4fc67); model 0.77% (1,000 samples) | `mismatch`, `model` |
| output noise at 1 MHz | 10 pA/√Hz | 6.65 pA/√Hz | `noise` |
| largest output noise from 0.1 to 10 MHz (project) | 10 pA/√Hz | 8.93 pA/√Hz | `noise` |
| TESTI against the selected output, both temperature ends | 2% | 1.01% (slow, 125 °C, TESTI at 0.8 V) | `testi` |
| OTA loop phase margin | 45° | 50.3° (fast, −40 °C) | `loop` |
| OTA loop phase margin, each of 30 mismatch samples at fast, −40 °C (project) | 45° | 47.4° (sample 21) | `loop_mismatch` |
| follower loop phase margin (project) | 45° | 57.7° (fast, 125 °C) | `follow` |
| tail servo loop phase margin in code 7, on its own bench (project) | 45° | 83.0° (slow, 125 °C) | `servo` |
| tail servo loop phase margin in code 9, whole IP, both temperature ends (project) | 45° | 87.3° (slow, 125 °C) | `servo_ip` |
| the same, each of 30 mismatch samples at slow, −40 °C (project) | 45° | 86.8° (sample 22) | `servo_ip` |
| output compliance, within 1% of the current at 0.6 V (project) | 0.45 V | 0.318 V (slow, 125 °C) | `compliance` |
| compliance margin under the next stage's pin voltage (project) | 20 mV | 37.6 mV (slow, 125 °C, the DAC outputs) | `compliance` |
| lowest modulator input common mode (project) | 0.9 V | 0.747 V (slow, 125 °C) | `compliance` |
| line regulation (stretch) | 1% | 0.39% (fast) | `linereg` |
| decoder bench and reset test, failures | 0 | 0 (2,338 vectors, 1,024 changes of code; the gate netlist also 0) | `logic` |
| decoder setup and hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.55 ns and 5.24 ns | `flow` |
| decoder detailed-route violations | 0 | 0 | `flow` |
| decoder slew, capacitance and fanout violations (project) | 0 | 0 | `flow` |
| core branch current from the whole IP's `.op` with no transient fallback, both temperature ends (project) | 10 µA | 12.9 µA (fast, −40 °C) | `op` |

Each drawn block also has a configuration of its own, `signoff/celgm_BLOCK.toml`, with zero DRC errors in the
kit's KLayout deck, an LVS match and one or two rows on the extracted block, at typical, slow and fast. The first
row reads a figure that the drawn capacitance moves, and the second, where there is one, a DC figure that no other
row reads. The figures are from the same CI run. The schematic column is the bench at typical run with
`signoff sim --schematic` while designing:

| Block | Size | Row | Figure | Schematic, typical |
|---|---|---|---|---|
| `celgm_core` | 109.5 × 220.9 µm | loop phase margin with a lag-free OTA, at least 45° | 61.9° (fast); 65.5° typical | 65.6° |
| | | branch current where V(A) = V(B), 12 to 40 µA | 17.6 to 24.9 µA | |
| `celgm_ota` | 66.9 × 59.6 µm | phase margin from inp into 1.9 pF, at least 45° | 66.3° (slow); 67.6° typical | 68.6° |
| | | transconductance, at least 25 µS | 34.1 µS (fast) | |
| `celgm_startup` | 29.8 × 23.7 µm | injector below 1 µA after VP settles, at most 48 ns | 15.6 ns (fast); 13.6 ns typical | 10.4 ns |
| | | injector current while the core runs, at most 10 nA | 4.6 nA (fast) | |
| `celgm_bank` | 76.0 × 190.6 µm | sinks within 5% after run rises, at most 2 µs | 0.672 µs (fast); 0.651 µs typical | 0.641 µs |
| | | worst of eight outputs against their mean, at most 1% | 0% (no mismatch drawn) | |
| `celgm_test` | 115.8 × 245.5 µm | TESTI within 0.01% after entering code 7, at most 10 µs | 4.70 µs (typical) | 4.52 µs |
| `celgm_servo` | 49.9 × 99.3 µm | servo loop phase margin in code 7, both temperature ends, at least 45° | 83.0° (slow, 125 °C) | 86.6° (27 °C; extracted 86.0°) |
| `celgm_follow` | 25.7 × 62.3 µm | follower loop phase margin, both temperature ends, at least 45° | 57.7° (fast, 125 °C) | 60.6° (27 °C; extracted 59.9°) |

Each first row takes its limit from the whole IP: the loop's 45° (`doc/notes/block-loop-stand-in.md`), the 2 µs
restart, for the injector the loop's time constant at its highest crossover, 3.3 MHz, and for the test block the
tester's 10 µs wait on entering code 7. With the test block drawn, the outputs move more on waking at fast,
−40 °C (0.075% against 0.058% with its schematic) and within 0.015% of the schematic's figure at the other five
corner and temperature points (`signoff sim` of `gmr` at each, `doc/notes/layout-test-vp-coupling.md`). The first
drawing moved them by 0.29%, through VP's track beside the feed's gate line. The replica pair's five
units a side can't share one centroid in two rows: both sides have one centroid along the rows and lie a fifth of
the row pitch apart across them.

`make magic-drc` runs Magic's full DRC on the seven blocks, with 0 errors each. The four planted faults are
caught, each by the row that it moves:

| Fault | Caught by |
|---|---|
| start-up pull-down drawn at 1 µm instead of 10 µm | the start-up block's injector row |
| bank dummies wired to their neighbour's drain | the bank's LVS |
| R_S of nine rppd units instead of ten, in schematic and layout | `gmr_typical` |
| the reverse step decoded on code 9 instead of 8 | `logic_bench` (1,040 failures) |

The open rows are listed in `signoff/pending`, which CI prints. The `shares` bench, which `make results` runs
and no row reads, splits the typical supply current into the blocks.

![gm·R against temperature](doc/gmr_temperature.png)

![Layout of the core](doc/layout_core.png)

![Layout of the test block](doc/layout_test.png)

The plots of `doc/` (gm·R against temperature, start-up, the noise spectrum and the mismatch histogram) are drawn
by `scripts/plots.py` from that CI run's folders, and the datasheet's tables by `scripts/datasheet.py`
(`make plots datasheet-tables SIGNOFF_RUN=... RUN=...` after a sign-off run). The layout pictures are drawn by
`scripts/layout_png.py` from the GDS that `make layout` builds.

## Model

The Python package `model/` (NumPy only) writes the core, the client's gm·R, the copies, mismatch and noise in EKV
terms. Its parameters come from block runs that the `model` bench makes at the same corner and at -40, 27 and
125 °C: device sweeps, the product resistor, and the extracted core with its OTA, start-up and bank, which gives
the core's current and the bank's copy of it. The bench then runs
the whole IP's `gmr` deck at that corner and prints the model's error. Records too long for CI on the transistors
(gm·R over temperature in 5 °C steps, the supply sweep, 1,000 mismatch samples) come from the model and are
written beside each run.

## Tools and commands

The project needs ngspice, Yosys, KLayout, Magic, netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, GNU make, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Its sign-off is `signoff`, a command installed on the machine that judges the benches against the
locked limits in `signoff/celgm.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all of the set-up:

| Command | What it does |
|---|---|
| `make setup results` | installs the Python packages, builds the decoder and the layouts, runs every bench at typical and 27 °C side by side and prints the table of figures (5 min 36 s and 29.5 CPU-minutes on 8 cores, in a clean clone of commit d4dcb2e with an empty HOME, the build and the decoder's flow included; over the plan's two minutes and listed in `signoff/pending`, `doc/notes/results-time-extracted-test.md`) |
| `make setup check` | installs the Python packages, builds, runs the project's pytest tests and Magic's DRC, and then `signoff run` on every configuration in `signoff/`, side by side |

Other targets, none of them in CI:

| Target | What it does |
|---|---|
| `make layout` | device cells from the kit's PCells and the GDS of the seven drawn blocks, in `build/gds` |
| `make magic-drc` | Magic's full DRC on the drawn blocks; fails on any error |
| `make layout-png` | the layout pictures in `doc/` |
| `make scan` | the core's K, replica size and R_S over 19 corners and crossings, the table of `doc/core_sizing.rst` |
| `make crossed` | the `op`, `top`, `gmr`, `loop`, `testi` and `compliance` benches at the crossed corners, written to `doc/crossed_corners.md` |
| `make gmid` | the gm/ID tables in `build/gmid` |
| `make decode` | the decoder's OpenROAD flow in `build/flow` (about 40 s on two cores), and its final netlist as `build/spice/celgm_decode.spice` |
| `make plots`, `make datasheet-tables` | the plots and generated tables of `doc/` from a finished sign-off run |

CI runs `.ci/run`, which checks the tools, runs `make setup`, `make all` and `make check`, and prints
`signoff/pending`. Its last run, of commit d4dcb2e on a clean clone with an empty HOME, took 20 min 33 s on 8
cores: 114 s for the build, the decoder's flow and the seven layouts included, and 18 min 37 s for the check
(pytest, Magic's DRC and the eight `signoff run`s side by side). The seven block configurations ended SIGNOFF
PASS and `signoff/celgm.toml` SIGNOFF OPEN on `gmr_mismatch` alone. That is over the plan's 20 minutes and is
listed in `signoff/pending`: the machine of that run took 2.3 times as long for the same `gmr` deck as the
machine of the earlier runs (9 min 29 s for ba25d25), and the `servo_ip` rows add 36 whole-IP runs of 42 s each. The benches'
time and what cut it are in `doc/notes/bench-run-time.md` and `doc/notes/results-time-extracted-test.md`.

## Layout of the project

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file: `celgm_core`, `celgm_ota`, `celgm_startup`, `celgm_bank`, `celgm_test`, `celgm_servo`, `celgm_follow`, and the top `celgm` |
| `rtl/` | the decoder in SystemVerilog and its make rules |
| `model/` | the Python model: EKV relations, the fits and the celgm equations |
| `flow/` | the OpenROAD-flow-scripts configuration of the decoder |
| `layout/` | one short file a drawn block, the rows module that places and wires them with gdstk, and its own README |
| `bench/` | ngspice decks, one a bench, the loads of the outputs, and the decoder's Icarus bench in `bench/logic/` |
| `scripts/` | gm/ID tables, the core scan, the bench figures, the model, logic and flow benches, the crossed corners, PCells, Magic's DRC, the decoder's flow, netlist conversion, the top opened at the servo's output for its probe, plots and the datasheet's tables |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `tests/` | pytest tests of the scripts, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, tester procedure, sizing, design review, crossed corners, plots, layout pictures and notes |
