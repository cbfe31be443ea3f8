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

M1 is two replica units and M2 is eight times M1 on R_S, ten rppd units. The NMOS-input OTA drives the
PMOS gate line VP so that the drains of M1 and M2 sit at the same voltage, which removes the PMOS
channel-length modulation from the current. Its loop is compensated by 2 pF from VP to B with a nulling
resistor. The product is defined as gm of one replica device (10 µA) times R = 2·R_S, which equals
gm1·R_S of the core. An injection start-up pulls current into M1 until the core runs, and then draws about 0.8 µA. The bank copies the core through a PMOS feed into its own reference at
gm/ID ≈ 8. The test block holds the replica pair with an on-chip gate bias, the step resistor
R_t = R/20 and the transmission gates that steer one branch to TESTI. The decoder is synthesised to the
kit's standard cells and simulated as their transistors.

The sizing of the core is in `doc/core_sizing.rst`, the review of the plan in `doc/design_review.rst`,
and each design failure met on the way in `doc/notes/`.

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
| 0, 10 to 15 | nothing | all outputs on their pins |
| 1 to 6 | `tail_i1`, `tail_i2`, `tail_q1`, `tail_q2`, `dac_i`, `dac_q`, taken off its pin | other outputs on their pins |
| 7 | replica drain A, step +ΔV | drain B in the dummy load |
| 8 | replica drain A, step −ΔV | drain B in the dummy load |
| 9 | the test reference current I_t | replica drains in the dummy load |

The tester holds TESTI at 0.8 V for codes 7 to 9 and computes gm·R = 20·(I7 − I8)/I9.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the `signoff run
signoff/celgm.toml` that CI makes. Where a row is judged at every corner, the figure is the worst one and
the corner is named. `make results` reruns the benches at typical.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| gm·R at typical | 1.10 to 1.30 | 1.221 | `gmr` |
| gm·R over corners, both temperature ends | 1.034 to 1.378, within 6% of typical | 1.090 (slow, 125 °C, 10.7% low, not met) to 1.258 (fast, -40 °C) | `gmr` |
| worst output against 20 µA | 2% | 0.55% | `top` |
| worst output against the mean of six | 1% | 0.46% (fast) | `top` |
| start-up after the supply passes 1.08 V | 2 µs | 0 µs at every corner (settled before t0); smallest final current 17.9 µA (slow) | `top` |
| restart after power-down release | 2 µs | 0.71 µs (fast) | `top` |
| supply current, outputs included | 400 µA | 248 µA | `top` |
| power-down supply current, fast corner | 2 µA | 0.75 µA (decoder 0.30, test block 0.07, core 0.06) | `top` |
| σ(ΔI/I), `tail_i1` against `dac_q` | 1.5% | 0.86% (30 samples) | `mismatch` |
| output noise at 1 MHz | 10 pA/√Hz | 7.52 pA/√Hz (6.90 through VP, 2.98 from the bank) | `noise` |
| TESTI against the selected output | 2% | 0.67% (fast, TESTI at 0.5 V) | `testi` |
| OTA loop phase margin | 45° | 80° (typical, 125 °C) | `loop` |
| line regulation (stretch) | 1% | 1.90% at slow, not met; 0.36% at typical | `linereg` |

The figures at the slow and fast corners, and the rows that are not met yet, are printed by CI. The
open rows and the parts still to come are listed in `signoff/pending`. The `top` bench's supply
ammeters split the typical supply current into 40 µA for the core, 3.6 µA for the OTA, 0.8 µA for the start-up, 25 µA for the bank's
reference and cascode bias, 58 µA for the test block's gate bias and replica pair, and the six outputs.

![Start-up and power-down at typical](doc/startup_typ.png)

The plot is drawn by `scripts/plots.py` from the waveforms of the `top` bench at typical (schematic).

## Tools and commands

The project needs ngspice, Yosys, GNU make, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. Its
sign-off is `signoff`, a command installed on the machine that judges the benches against the locked
limits in `signoff/celgm.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all of the set-up:

| Command | What it does |
|---|---|
| `make setup results` | installs the Python packages, builds the decoder and runs every bench at typical, then prints the table of figures (about 9 min on 8 cores) |
| `make setup check` | installs the Python packages, builds, runs the project's pytest tests and then `signoff run` on every configuration in `signoff/` |

Other targets: `make gmid` writes the gm/ID tables to `build/gmid` and prints their summary; `make
decode` synthesises the decoder to `build/spice/celgm_decode.spice`.

CI runs `.ci/run`, which checks the tools, runs `make setup`, `make all` and `make check`, and prints
`signoff/pending`.

| Part of CI | Wall time on 8 cores |
|---|---|
| set-up and decoder synthesis | about 10 s |
| pytest | about 1 s |
| `signoff run signoff/celgm.toml` | about 4 min |

## Layout of the project

| Folder | Content |
|---|---|
| `spice/` | one subcircuit a file: `celgm_core`, `celgm_ota`, `celgm_startup`, `celgm_bank`, `celgm_test`, and the top `celgm` |
| `rtl/` | the decoder in SystemVerilog and its make rules |
| `bench/` | ngspice decks, one a bench, and the loads of the outputs |
| `scripts/` | gm/ID tables, the bench figures, synthesis and netlist conversion |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests of the scripts, with their inputs in `tests/cases/` |
| `doc/` | sizing, design review and notes |
