# Neefil

Neefil is a programmable gm-C channel-select low-pass filter for the baseband of a
low-IF receiver on IHP SG13G2. It is a fully differential second-order Butterworth
Tow-Thomas biquad of four OTAs, whose cutoff tunes from below 100 kHz to above
10 MHz in eleven overlapping bands. Each OTA divides its pair current through a
golden-ratio mirror array (weights of 5, 8, 21, 55, 144 and 377 unit fingers, the
coarse code), and a 4-bit tail DAC sets the pair current within a band (the fine
code).

The datasheet is in `doc/datasheet.rst`, the design notes in
`doc/design_notes.rst` and the design review in `doc/design_review.rst`.

## Structure

| Path | Contents |
| --- | --- |
| `cells/` | leaf cells as xschem schematics and symbols: `ota_core`, `mirror_array`, `cmfb`, `cmfb_v1`, `fine_dac`, `bias` |
| `cells/mirror_array.py`, `cells/bias_cells.py`, `cells/cmfb_variants.py` | scripts that type out the regular schematics (`mirror_array`, `fine_dac`, `bias`) and derive `cmfb_v1` from `cmfb`; their outputs are committed beside them |
| `netlist/` | hand-written SPICE above the cells: the OTA and the filter with its integrating plates |
| `benches/` | plain ngspice decks, one per bench |
| `neefil/` | Python measurements (cutoff, gain, peaking, steps, overlap, HD3, noise, settling) and the post scripts of the benches |
| `tests/` | tests of the measurements, with known-answer inputs in `tests/cases/` (typed out by `tests/cases/make_cases.py`) |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the pending list |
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

The project needs ngspice, xschem with the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make, Python 3 with numpy, scipy and pytest (matplotlib for the datasheet plots),
and `signoff`, the sign-off command installed on the machine. `signoff` is the
project's sign-off: it runs every bench at every corner and holds each figure to
the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.

## Commands

| Command | What it does |
| --- | --- |
| `make netlist` | netlists every leaf cell with xschem into `build/netlist` |
| `make test` | runs the tests of the measurements (`python3 -m pytest -v tests`) |
| `make sim BENCH=ac CORNER=tt` | runs one bench at one corner while designing |
| `make presets` | records the recovery from outputs preset at `vss` and at `vdd`, at every corner |
| `make signoff` | runs the whole sign-off |
| `.ci/run` | what CI runs: installs the packages, builds from source, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The test command is `make test`.

## Status

Every analog block is first-cut transistors, simulated from the schematics with
estimated wire loads. At every corner the filter meets the specification's rows
for the tuning range, band overlap, passband gain, Butterworth shape, HD3, fine
span, common-mode stability and start-up, and at tt the coarse steps under
mismatch, the channel-select transient and the power (`signoff sim` runs of each
bench, schematic; the figures are in the datasheet). The integrated noise misses
its limit. The model, the tuning logic, the layout of the mirror array and the
planted faults are not built yet. Everything open stands with its reason in
`signoff/pending`, so a CI run ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`.

In a fresh clone with an empty `HOME`, CI's `signoff run` took 6 minutes (368 s for
the specification rows) on 8 cores, and the whole of `.ci/run` 392 s, packages
installed from scratch. It ended in
`SIGNOFF OPEN` with 19 of 26 items passed, every failure being on the pending list.

A `steps` mismatch sample takes about 40 s of CPU, twice the plan's ceiling of
20 s, because most operating points need gmin stepping (see the design notes).
