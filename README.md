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
kit `rppd` cut into four segments switched by the fine bits.

Results at tt, from CI's `signoff run` on a clean clone, 2026-12-25, all on the
schematic (no layout is extracted yet):

| Row | Figure at tt | Limit |
| --- | --- | --- |
| Bottom cutoff, code 0, fine 0 (`ac`) | 61.4 kHz | 100 kHz or less |
| Top cutoff, code 10, fine 15 (`ac`) | 13.81 MHz | 10 MHz or more |
| Least band overlap (`ac`) | 29.7 % | 5 % or more |
| Coarse step error, 30 mismatch samples, fine 8 (`steps`) | 5.7 % | 8 % or less |
| Peaking above the fc/10 gain (`ac`) | 0.02 dB | 0.5 dB or less |
| Passband gain, code 10 and code 0 (`ac`) | 0.35 dB, 0.30 dB | within 0.5 dB |
| HD3, 100 mVpp at fc/4, fine 0 and 15 (`hd3`) | -44.1 dBc, -56.4 dBc | -40 dBc or less |
| Channel select, fc/4 tone over a 4 fc blocker (`main`) | 23.4 dB | 22 dB or more |
| Integrated output noise, code 10, fine 15 (`noise`) | 224 uV, **missed** | 150 uV or less |
| Power, code 10, fine 15 (`power`) | 1.12 mW | 1.2 mW or less |
| OTA fine span (`ota`) | 2.23 | 2.0 or more |
| Common-mode phase margin (`cmfb`) | 54.1 deg | 45 deg or more |
| Start-up to 20 mV of `vcm` (`startup`) | 64.2 us | 100 us or less |

The stretch goals are not met: HD3 of -46 dBc or less (-44.1 dBc at fine 0, tt)
and a dynamic range of 50 dB or more (44.0 dB). They gate nothing. The figures at
every corner are in the datasheet.

To set up and run the filter's `ac` bench and the tests:

```
python3 -m pip install numpy scipy pytest matplotlib && make netlist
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

Every analog block is first-cut transistors, simulated from the schematics with
estimated wire loads. At every corner the filter meets the specification's rows
for the tuning range, band overlap, passband gain, Butterworth shape, HD3, fine
span, common-mode stability and start-up, and at tt the coarse steps under
mismatch, the channel-select transient and the power (`signoff sim` runs of each
bench, schematic; the figures are in the datasheet). The integrated noise misses
its limit, and the project's own row on the fine steps of the top band misses
10 % at ss_hot (11.2 %) and ss_cold (10.6 %). The model, the tuning logic, the layout of the mirror array and the
planted faults are not built yet. Everything open stands with its reason in
`signoff/pending`, so a CI run ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`.

In a fresh clone with an empty `HOME`, CI's `signoff run` took 272 s for the
specification rows on 8 cores, and the whole of `.ci/run` 280 s (an earlier run on
the same machine, installing the packages from scratch, took 392 s). It ended in
`SIGNOFF OPEN` with 19 of 26 items passed, every failure being on the pending list.

A `steps` mismatch sample takes about 40 s of CPU, twice the plan's ceiling of
20 s, because most operating points need gmin stepping (see the design notes).
