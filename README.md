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
                                   C1 + rppd          C2 + rppd
                                       |                  |
 inp,inn --->[gm1]--->(+)------- v1p,v1n ----->[gm2]--- outp,outn ---> out
                       ^  ^          |                    |
                       |  +--[gm3]<--+  (damping)         |
                       +-----[gm4]<-----------------------+  (feedback)
                 cmfb_v1 holds v1 at vcm        cmfb holds the outputs at vcm
```

Each OTA (`netlist/ota.spice`) is an `ota_core` (PMOS input pair, 38-finger tail
from `vtail`) on a `mirror_array` that divides each pair drain current by the
golden ratio per coarse step. Each integrating plate is a kit `cap_cmim` behind a
kit `rppd` cut into four segments switched by the fine bits. The mirror array is
drawn common-centroid in Magic (`layout/mirror_array.tcl`), and every filter bench
simulates its extracted netlist.

## Results

The table gives each row's worst figure over the corners and samples that the row
takes. The extracted column is CI's `signoff run` on a clean clone, 2026-12-25,
with the circuits and benches as they are in this commit, the mirror array
extracted from its layout (capacitance only) and every other cell as its
schematic. The schematic column is `signoff sim --schematic --samples 0` of the
same netlists on the same day, so the rows under mismatch were not run there. The margin is the extracted figure's distance from
the limit, negative where it is missed.

| Row | Worst, schematic | Worst, extracted array | Limit | Margin, in the limit's unit |
| --- | --- | --- | --- | --- |
| `cutoff_low` | 85.43 (ff_cold) | 86.39 (ff_cold) | <= 100 kHz | +13.6 |
| `cutoff_high` | 9.768 (ss_hot) | 10.99 (ss_hot) | >= 10 MHz | +0.991 |
| `band_overlap` | 24.16 (ff_cold) | 18.73 (ff_cold) | >= 5 % | +13.7 |
| `coarse_step` | not run (mismatch) | 9.05 (tt sample 24) | <= 8 % | -1.05 |
| `gain_top` | 0.4052 (ff_hot) | 0.4647 (ff_hot) | -0.5 to 0.5 dB | +0.0353 |
| `gain_bottom` | -0.4576 (ss_hot) | -0.4549 (ss_hot) | -0.5 to 0.5 dB | +0.0451 |
| `butterworth` | 0.1248 (ff_hot) | 1.868 (ff_hot) | <= 0.5 dB | -1.37 |
| `channel_select` | 18.17 (tt) | 26.66 (tt) | >= 22 dB | +4.66 |
| `hd3` | -42.2 (ff_cold fine=0) | -38.2 (ff_cold fine=0) | <= -40 dBc | -1.8 |
| `noise` | 217.3 (tt) | 234 (tt) | <= 150 uV | -84 |
| `power` | 1.127 (tt) | 1.127 (tt) | <= 1.2 mW | +0.0728 |
| `fine_span` | 2.104 (ff_cold) | 2.104 (ff_cold) | >= 2  | +0.104 |
| `cmfb_stability` | 58.78 (ss_cold) | 54.14 (ff_hot) | >= 45 deg | +9.14 |
| `startup` | 35.32 (ff_cold) | 35.89 (ff_cold) | <= 100 us | +64.1 |
| `model_agreement` | not built yet | not built yet | <= 3 % |  |
| `logic_bench` | not built yet | not built yet | <= 0  |  |
| `logic_setup` | not built yet | not built yet | >= 0 ns |  |
| `logic_hold` | not built yet | not built yet | >= 0 ns |  |
| `logic_route` | not built yet | not built yet | <= 0  |  |
| `coarse_step_fine_edges` | 3.607 (ff_cold) | 4.831 (ss_hot) | <= 8 % | +3.17 |
| `coarse_step_fine_top` | 4.489 (ff_hot) | 5.888 (ss_hot) | <= 8 % | +2.11 |
| `fine_step_top` | 10.47 (ss_hot) | 11.45 (ff_hot) | <= 10 % | -1.45 |
| `fine_monotonic_top` | 3.223 (ff_cold) | 2.698 (ff_cold) | >= 0 % | +2.7 |
| `trim_common_mode` | not run (mismatch) | 38.03 (ff_cold sample 27) | <= 20 mV | -18 |
| `trim_margin` | not run (mismatch) | 280.8 (ff_cold sample 27) | >= 100 mV | +181 |
| `trim_margin_typical` | not run (mismatch) | 535.7 (tt sample 27) | >= 100 mV | +436 |
| `gain_spread_top` | not run (mismatch) | 0.4561 (tt, 3sigma of 30 samples) | -0.5 to 0.5 dB | +0.0439 |
| `gain_spread_bottom` | not run (mismatch) | 0.8699 (tt, 3sigma of 30 samples) | -0.5 to 0.5 dB | -0.37 |
| `startup_supply_ends` | 36.59 (ss_cold vdd=1.32) | 36.95 (ss_cold vdd=1.32) | <= 100 us | +63 |
| `cmfb_middle_codes` | 56.11 (ff_hot) | 54.08 (ff_hot) | >= 45 deg | +9.08 |

Rows with a negative margin stand on the pending list (`signoff/pending`) with
their reasons, and a CI run ends in `SIGNOFF OPEN`. The plate resistors are sized
for the drawn array's mirror pole, so the schematic, whose pole sits higher, is
over-compensated, and its top cutoff (9.77 MHz at ss_hot) and channel select
(18.2 dB at tt) miss. Sign-off judges the extracted array. The drawn array puts about
470 fF of wiring on each diode node, which lowers the code-10 mirror pole from
54 MHz to 31 MHz at tt, and the peaking at ff_hot, HD3 at ff_cold, fine 0 and the
9 to 10 coarse step follow from it. The design notes give the analysis and the
attempts. The mirror array's own configuration (`signoff/mirror_array.toml`) ends
in `SIGNOFF PASS`: zero DRC errors, an LVS match, the array's coarse steps within
5.9 % under 30 mismatch samples, and its planted layout fault caught. The model
and the tuning logic are not built yet.

The stretch goals are not met, and gate nothing: HD3 reaches -38.2 dBc at ff_cold,
fine 0 against -46 dBc, and the dynamic range is 43.6 dB at tt against 50 dB
(extracted array, the same CI run).

To set up and run the filter's `ac` bench and the tests:

```
python3 -m pip install numpy scipy pytest matplotlib && make netlist layout
make test sim BENCH=ac CORNER=tt
```

The datasheet is in `doc/datasheet.rst`, the design notes in
`doc/design_notes.rst` and the design review in `doc/design_review.rst`.

## Structure

| Path | Contents |
| --- | --- |
| `cells/` | leaf cells as xschem schematics and symbols: `ota_core`, `mirror_array`, `cmfb`, `cmfb_v1`, `fine_dac`, `bias` |
| `cells/mirror_array.py`, `cells/bias_cells.py`, `cells/cmfb_variants.py` | scripts that type out the regular schematics (`mirror_array`, `fine_dac`, `bias`) and derive `cmfb_v1` from `cmfb`; their outputs are committed beside them, and `mirror_array.py` also writes the layout's sizes (`layout/mirror_array_params.tcl`) |
| `layout/` | the Magic script that draws the mirror array, the merge of its extracted fingers, the kit-rule script (LU.b and wide-line spacing) and the layout picture's script |
| `netlist/` | hand-written SPICE above the cells: the OTA and the filter with its integrating plates |
| `benches/` | plain ngspice decks, one per bench |
| `neefil/` | Python measurements (cutoff, gain, peaking, steps, overlap, HD3, noise, settling) and the post scripts of the benches |
| `tests/` | tests of the measurements, the finger merge and the kit-rule script, with known-answer inputs in `tests/cases/` (typed out by `tests/cases/make_cases.py`, and shapes typed for the kit rules), and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the filter and of the drawn mirror array, their copies of the locked limits, and the pending list |
| `doc/` | datasheet, design notes, design review and the datasheet's plots (`doc/plots.py` draws them) |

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

The project needs ngspice, xschem and Magic with the IHP SG13G2 kit under
`$PDK_ROOT`, Netgen and KLayout, a Python with the `klayout` module as
`$PYTHON_EXE` (default `/opt/eda/bin/python3`), GNU make, Python 3 with numpy,
scipy and pytest (matplotlib for the datasheet plots), and `signoff`, the sign-off
command installed on the machine. `signoff` is the
project's sign-off: it runs every bench at every corner and holds each figure to
the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Commands

| Command | What it does |
| --- | --- |
| `make netlist` | netlists every leaf cell with xschem into `build/netlist` |
| `make layout` | draws the mirror array in Magic into `build/layout` and merges its extracted fingers |
| `make kit-rules` | measures LU.b and the wide-line spacing on the drawn array |
| `make layout-plot` | draws the layout picture `doc/figures/mirror_array_layout.png` |
| `make crossings` | runs each block's shortest bench at the crossing corners (outside CI) |
| `make noise-budget` | prints the output noise of each device group at the top code, tt |
| `make test` | runs the tests of the measurements (`python3 -m pytest -v tests`) |
| `make sim BENCH=ac CORNER=tt` | runs one bench at one corner while designing |
| `make presets` | records the recovery from outputs preset at `vss` and at `vdd`, at every corner |
| `make signoff` | runs the whole sign-off of the filter |
| `.ci/run` | what CI runs: installs the packages, builds from source, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The test command is `make test`.

## Status

Every analog block is transistors. The mirror array is drawn and extracted, and the
other cells are simulated from their schematics with estimated wire loads, beside
estimated wires between each OTA's core and its array. The rows that the drawn
array misses, the integrated noise, the code-0 gain spread, the trim at ff_cold
under mismatch and the project's fine-step row stand on the pending list with
their reasons and best figures. The model, the tuning logic and their planted
faults are not built yet. Two planted faults are in place: a fine DAC bit of the
wrong weight (caught by the monotonic fine steps) and substrate tie rows cut short
in the layout script (caught by the kit-rule script).

In a fresh clone with an empty `HOME`, the whole of `.ci/run` took 17 min 14 s on
8 cores. The filter's rows took 806 s and its planted fault 172 s, and the mirror
array's configuration under a minute. It ended in `SIGNOFF PASS` for the
mirror array and `SIGNOFF OPEN` for the filter, with 18 of 30 items passed and
every failure on the pending list.

A `steps` mismatch sample takes about 40 s of CPU, twice the plan's ceiling of
20 s, because most operating points need gmin stepping (see the design notes).
