# Neefil

Neefil is a programmable gm-C channel-select low-pass filter for the baseband of a
low-IF receiver on IHP SG13G2. It is a fully differential second-order Butterworth
Tow-Thomas biquad of four OTAs, whose cutoff tunes from below 100 kHz to above
10 MHz in eleven overlapping bands. Each OTA divides its pair current through a
golden-ratio mirror array (weights of 5, 8, 21, 55, 144 and 377 unit fingers, the
coarse code), and a 4-bit tail DAC sets the pair current within a band (the fine
code).

```
            vdd   iref   fine0..3        en0..5 (to every OTA's mirror array)
             |     |        |
          +--------------------+      +------+
          | fine_dac  ->  vtail|----->| tails of gm1..gm4
          | bias  ->  vcm, vbp |      +------+
          +--------------------+
                                 C1 + triode        C2 + triode
                                       |                  |
 inp,inn --->[gm1]--->(+)------- v1p,v1n ----->[gm2]--- outp,outn ---> out
                       ^  ^          |                    |
                       |  +--[gm3]<--+  (damping)         |
                       +-----[gm4]<-----------------------+  (feedback)
                 cmfb_v1 holds v1 at vcm        cmfb holds the outputs at vcm
```

Each OTA (`netlist/ota.spice`) is an `ota_core` (PMOS input pair, 38-finger tail
from `vtail`) on a `mirror_array` that divides each pair drain current by the
golden ratio per coarse step. Each integrating plate is a kit `cap_cmim` returned to
vss through an NMOS in triode, whose gate comes from a replica of the code-10 diode
of the mirror array, so the plate zero follows the mirror pole. A PMOS clamp in the
bias cell holds `vcm` down at the high supply, so the output devices, which run in
weak inversion at the low codes, do not turn the supply's rise into gain. The mirror array is
drawn common-centroid in Magic (`layout/mirror_array.tcl`), and every filter bench
simulates its extracted netlist.

## Results

The table gives each row's worst figure over the corners and samples that the row
takes. The extracted column is CI's `signoff run signoff/neefil.toml` on a clean clone,
2026-12-26, with the mirror array extracted from its layout (capacitance only)
and every other cell as its schematic. The schematic column is `signoff sim
--schematic --samples 0 --corner tt` of the same benches on the same day, so it
gives tt only, and the rows under mismatch were not run there. That run was started
at the lowest priority beside CI, and its `ac` and `model` benches did not finish
within their time-outs, so the rows that they feed read "not run" there. The margin is the extracted figure's distance from
the limit, negative where it is missed. `doc/plots.py` writes the table from both
runs.

<!-- results table, written by doc/plots.py -->
| Row | Worst, schematic | Worst, extracted array | Limit | Margin, in the limit's unit |
| --- | --- | --- | --- | --- |
| `cutoff_low` | not run | 91.49 (ff_cold) | <= 100 kHz | +8.51 |
| `cutoff_high` | not run | 10.24 (ss_hot) | >= 10 MHz | +0.237 |
| `band_overlap` | not run | 29.44 (ff_cold) | >= 5 % | +24.4 |
| `coarse_step` | not run (mismatch) | 5.221 (tt sample 23) | <= 8 % | +2.78 |
| `gain_top` | not run | 0.3914 (ff_cold) | -0.5 to 0.5 dB | +0.109 |
| `gain_bottom` | not run | -0.4211 (ss_hot) | -0.5 to 0.5 dB | +0.0789 |
| `butterworth` | not run | 0.31 (ff_cold) | <= 0.5 dB | +0.19 |
| `channel_select` | 18.65 (tt) | 24.92 (tt) | >= 22 dB | +2.92 |
| `hd3` | -47.03 (tt fine=0) | -41.87 (ff_cold fine=0) | <= -40 dBc | +1.87 |
| `hd3_stretch` | -47.03 (tt fine=0) | -41.87 (ff_cold fine=0) | <= -46 dBc | -4.13 |
| `noise` | 217.2 (tt) | 231.2 (tt) | <= 150 uV | -81.2 |
| `dynamic_range` | 44.23 (tt) | 43.69 (tt) | >= 50 dB | -6.31 |
| `power` | 1.137 (tt) | 1.137 (tt) | <= 1.2 mW | +0.0629 |
| `fine_span` | 2.264 (tt) | 2.155 (ff_cold) | >= 2 | +0.155 |
| `cmfb_stability` | 57.96 (tt) | 48.36 (ff_cold) | >= 45 deg | +3.36 |
| `startup` | 23.69 (tt) | 24.98 (ss_cold) | <= 100 us | +75 |
| `model_agreement` | not run | 0.7925 (tt) | <= 3 % | +2.21 |
| `logic_bench` | logic, no schematic | 0 (tt) | <= 0 | +0 |
| `logic_setup` | logic, no schematic | 9.647 (tt) | >= 0 ns | +9.65 |
| `logic_hold` | logic, no schematic | 0.1388 (tt) | >= 0 ns | +0.139 |
| `logic_route` | logic, no schematic | 0 (tt) | <= 0 | +0 |
| `cutoff_low_unloaded` | not run | 96.5 (ff_cold) | <= 100 kHz | +3.5 |
| `coarse_step_fine_edges` | not run | 4.703 (ff_hot) | <= 8 % | +3.3 |
| `coarse_step_fine_top` | not run | 3.953 (ss_cold) | <= 8 % | +4.05 |
| `fine_step_top` | not run | 14.86 (ss_hot) | <= 10 % | -4.86 |
| `fine_monotonic_top` | not run | 2.249 (ss_cold) | >= 0 % | +2.25 |
| `rejection_every_code` | not run | 19.97 (ss_cold) | >= 22 dB | -2.03 |
| `trim_common_mode` | not run (mismatch) | 9.027 (ff_cold sample 1) | <= 20 mV | +11 |
| `trim_margin` | not run (mismatch) | 458 (ff_cold sample 3) | >= 100 mV | +358 |
| `trim_margin_typical` | not run (mismatch) | 542.3 (tt sample 3) | >= 100 mV | +442 |
| `gain_spread_top` | not run (mismatch) | 0.4596 (tt, 3sigma of 30 samples) | -0.5 to 0.5 dB | +0.0404 |
| `gain_spread_bottom` | not run (mismatch) | 0.9991 (tt, 3sigma of 30 samples) | -0.5 to 0.5 dB | -0.499 |
| `startup_supply_ends` | 24.51 (tt vdd=1.32) | 32.82 (ss_cold vdd=1.32) | <= 100 us | +67.2 |
| `cmfb_middle_codes` | 54.63 (tt) | 48.36 (ff_cold) | >= 45 deg | +3.36 |
| `channel_select_with_logic` | 18.64 (tt) | 24.91 (tt) | >= 22 dB | +2.91 |
| `logic_pins` | 0 (tt) | 0 (tt) | <= 0 | +0 |
| `model_ratio_step` | not run | 3.473 (tt) | <= 8 % | +4.53 |
<!-- end of results table -->

Rows with a negative margin stand on the pending list (`signoff/pending`) with
their reasons, best figures and recorded attempts, and a CI run ends in `SIGNOFF
OPEN`. Each plate returns to vss through an NMOS in triode biased from a replica of
the code-10 diode, so the plate zero follows the mirror pole over the fine code,
process and temperature. It is sized for the drawn array, whose code-10 pole sits at
69 MHz at tt (extracted), so the schematic, whose pole sits near 112 MHz, is
over-compensated and its channel select misses there (18.6 dB at tt, the schematic
column's run). Both poles come from the `array` bench (`signoff sim signoff/mirror_array.toml
array --samples 0`, with and without `--schematic`). Sign-off judges the extracted
array. The drain switches on the large weights took the off weights' wiring and
junctions off the diode nodes, which raised that pole from 31 MHz (extracted, same
bench). The zero follows
the diode's gm but not its capacitance, which changes by 1.6 between ff_hot and
ss_cold, so the top codes are over-compensated at the slow corners and their
attenuation at 4 fc is on the pending list. The design notes give the analysis and
the attempts. The mirror array's own configuration (`signoff/mirror_array.toml`)
ends in `SIGNOFF PASS` in the CI run: zero DRC errors, an LVS match, the array's coarse steps
within 5.65 % under 30 mismatch samples (extracted), and its planted layout fault caught.

In the same CI run, the Verilog-A model agrees with the transistors (extracted
array) within 0.79 % at every coarse code at fine 8, tt (`model` bench). The tuning
register passes its logic bench and reset test, and the flow leaves it routed with
no violation, with 9.65 ns of setup slack at the slow corner and 0.139 ns of hold
slack at the fast corner under a 5 % derate (`logic` and `flow` benches). In the
`cosim` transient on the extracted array, the register, co-simulated in Icarus,
loads the top code while the filter runs, and the channel select stays at 24.9 dB.

The stretch goals are not met, and gate nothing: HD3 reaches -41.9 dBc at ff_cold,
fine 0 against -46 dBc, and the dynamic range is 43.7 dB at tt against 50 dB
(extracted array, the same CI run).

To set up and run the filter's main bench (the channel-select transient at tt), and
to run the tests:

```
python3 -m pip install numpy scipy pytest matplotlib && make netlist layout model cosim sim BENCH=main CORNER=tt
make test
```

The datasheet is in `doc/datasheet.rst`, the design notes in
`doc/design_notes.rst` and the design review in `doc/design_review.rst`.

## Structure

| Path | Contents |
| --- | --- |
| `cells/` | leaf cells as xschem schematics and symbols: `ota_core`, `mirror_array`, `cmfb`, `cmfb_v1`, `fine_dac`, `bias` |
| `cells/mirror_array.py`, `cells/bias_cells.py`, `cells/cmfb_variants.py` | scripts that type out the regular schematics (`mirror_array`, `fine_dac`, `bias`) and derive `cmfb_v1` from `cmfb`; their outputs are committed beside them, and `mirror_array.py` also writes the layout's sizes (`layout/mirror_array_params.tcl`) |
| `layout/` | the Magic script that draws the mirror array, the merge of its extracted fingers, the kit-rule script (LU.b and wide-line spacing) and the layout pictures' script |
| `netlist/` | hand-written SPICE above the cells: the OTA and the filter with its integrating plates |
| `benches/` | plain ngspice decks, one per bench, with the shared fixture, and the configurations of the runs outside CI (`crossings`, `sweep`) |
| `model/` | the Verilog-A OTA model (`ota.va`) and the decks of its block benches and of the transistor and model filters |
| `rtl/` | the tuning register (`tune_ctrl.sv`), its self-checking bench, reset test and driver (`logic_bench.py`), and its wrapper for the co-simulation |
| `flow/` | the tuning register's ORFS configuration and SDC, and the flow script (`run_flow.py`) |
| `neefil/` | Python measurements (cutoff, gain, peaking, steps, overlap, HD3, noise, settling), the post scripts of the benches and the model bench (`model_bench.py`) |
| `tests/` | tests of the measurements, the model fits, the finger merge, the kit-rule script, the logic bench driver and the flow's report readers, with known-answer inputs in `tests/cases/` (most typed out by `tests/cases/make_cases.py`), and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the filter and of the drawn mirror array, their copies of the locked limits, and the pending list |
| `doc/` | datasheet, design notes, design review, and `doc/plots.py`, which draws the datasheet's plots and writes its tables and the README's results table |

The filter's top level is the subcircuit `neefil` in `netlist/neefil.spice`:

| Port | Description |
| --- | --- |
| `vdd`, `vss` | supply, 1.08 V to 1.32 V |
| `inp`, `inn` | differential input, common mode at `vcm` |
| `outp`, `outn` | differential output |
| `iref` | 10 uA reference current |
| `fine0` to `fine3` | fine code |
| `en0` to `en5` | coarse enables |
| `vcm` | common-mode reference output |

## Tools

The project needs ngspice (with its XSPICE `d_cosim` and `ivlng`), xschem and Magic
with the IHP SG13G2 kit under `$PDK_ROOT`, Netgen and KLayout, a Python with the
`klayout` module as `$PYTHON_EXE` (default `/opt/eda/bin/python3`), OpenVAF for the
model, Icarus Verilog and Verilator for the logic, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) for the flow, GNU
make, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet plots), and
`signoff`, the sign-off command installed on the machine. `signoff` is the project's
sign-off: it runs every bench at every corner and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Commands

| Command | What it does |
| --- | --- |
| `make netlist` | netlists every leaf cell with xschem into `build/netlist` |
| `make layout` | draws the mirror array in Magic into `build/layout` and merges its extracted fingers |
| `make kit-rules` | measures LU.b and the wide-line spacing on the drawn array |
| `make layout-plot` | draws the layout picture `doc/figures/mirror_array_layout.png` |
| `make model` | compiles the Verilog-A OTA model with OpenVAF into `build/model` |
| `make cosim` | compiles the tuning register for the co-simulation into `build/cosim` |
| `make logic` | runs the tuning register's logic bench, reset test and Verilator runs |
| `make flow` | takes the tuning register through the OpenROAD flow into `build/flow` |
| `make logic-plot` | draws the routed register `doc/figures/tune_ctrl_layout.png` after `make flow` |
| `make sweep` | runs the model over 11 coarse by 16 fine codes at every corner, with its HD3 and spectrum records (outside CI) |
| `make crossings` | runs each block's shortest bench at the crossing corners (outside CI) |
| `make noise-budget` | prints the output noise of each device group at the top code, tt |
| `make presets` | records the recovery from outputs preset at `vss` and at `vdd`, at every corner |
| `make test` | runs the tests (`python3 -m pytest -v tests`) |
| `make sim BENCH=ac CORNER=tt` | runs one bench at one corner while designing |
| `make signoff` | runs the whole sign-off of the filter |
| `python3 doc/plots.py` | draws the datasheet's plots and writes its tables from a sign-off run (the model's HD3 curves and spectrum from the sweep, with `--sweep`) |
| `.ci/run` | what CI runs: installs the packages, builds from source, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The test command is `make test`.

## Status

Every part of the specification is built. Every analog block is transistors. The
mirror array is drawn and extracted, and the other cells are simulated from their
schematics with estimated wire loads, beside estimated wires between each OTA's core
and its array. The model, the tuning logic with its flow and co-simulation, and the
datasheet are in place. Four planted faults are caught in CI: a fine DAC bit of the
wrong weight (by the monotonic fine steps), the x^5 mirror weight drawn with 34
fingers in place of 55 (by the model's fitted ratios), substrate tie rows cut short
in the layout script (by the kit-rule script) and the tuning register without its
clamp (by the logic bench). The integrated noise (out of reach, its three attempts
recorded under `doc/records`), the code-0 gain spread and the project's fine-step and
rejection rows stand on the pending list with their reasons, best figures and
recorded attempts.

In a fresh clone with an empty `HOME` and `CI=true`, `.ci/run` on the sources of
these results (2026-12-26) took 117 min 30 s on 8 cores and ended with exit code 0.
The filter's rows took 4458 s and its three planted faults, all caught, 2488 s, held by the
`ac` bench at ss_cold, whose operating points for codes 0 to 8 fall back to a
200 us transient (design notes). The `ac` and `cmfb` benches have an hour a run for
that reason. The mirror array's configuration ended in `SIGNOFF PASS`, and the
filter's rows in `SIGNOFF OPEN` with 31 of 35 items passed and every failure on the
pending list.

A `steps` mismatch sample takes about 40 s of CPU, twice the plan's ceiling of
20 s, because most operating points need gmin stepping (see the design notes).
