Neefil datasheet
================

Neefil is a fully differential second-order Butterworth gm-C low-pass filter for
the channel select of a low-IF receiver, built with 1.2 V ``sg13_lv`` devices on IHP
SG13G2. Four identical OTAs form a Tow-Thomas biquad on two pairs of MIM integrating
capacitors, C1 of 2.7 pF and C2 of 4.45 pF differential. The ratio of 0.61 in
place of 0.5 sets a nominal pole Q of 0.78, which the output conductance of the
weak-inversion sinks damps to about 0.7 in the lower bands. Its cutoff tunes from
below 100 kHz to above 10 MHz in eleven overlapping bands.

Each OTA is a PMOS source-coupled pair whose drain currents are divided by a
golden-ratio mirror array before they reach the outputs. The array's six weights of
5, 8, 21, 55, 144 and 377 unit fingers (1, x, x^3, x^5, x^7 and x^9 with x = 1.618)
form the diode side against a one-unit output device, so each coarse code divides
gm, and the cutoff, by x^n. A 4-bit current DAC sets the pair's tail current within
a band (the fine code). Each plate returns to vss through an NMOS in triode, whose
gate comes from a replica of the code-10 diode, so the zero that it places on each
OTA's mirror pole follows that pole over the fine code, process and temperature.
One continuous-time common-mode
loop holds each filter node at ``vcm``. The tuning register ``tune_ctrl`` loads the
two codes and drives the code pins.

::

    inp,inn -->[gm1]--> v1 ------------>[gm2]--> outp,outn
                        ^  ^    C1               C2 |
                        |  +--[gm3]<--+ v1          |
                        +-----[gm4]<----------------+

    fc = gm / (2 pi sqrt(2) C1),   Q = sqrt(C1 / C2) = 0.707,   gain = gm1 / gm4

Every figure below says which run made it and whether it comes from the transistors
with the drawn and extracted mirror array (every other cell from its schematic with
estimated wire loads), from the transistors on the schematic, or from the OTA model.
"The sign-off run" is CI's ``signoff run signoff/neefil.toml`` of this release on a
clean clone, 2026-12-26, on the extracted array.

Using the filter
----------------

Supply the filter from 1.08 V to 1.32 V, sink 10 uA into ``iref`` from ``vdd``, and
drive the inputs at the common mode that ``vcm`` gives (0.44 V at 1.2 V, tt). Each
output drives up to 0.5 pF, and the bottom cutoff stays at or under 100 kHz over
that whole range (row ``cutoff_low_unloaded``). The benches feed the inputs through 1 kOhm on each side
and drive every code pin through 1 kOhm from a CMOS driver, which is how the figures
were taken.

.. list-table:: Filter ports (``neefil`` in ``netlist/neefil.spice``)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V
   * - ``inp``, ``inn``
     - input
     - differential input, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - differential output, common mode held at ``vcm``
   * - ``iref``
     - input
     - 10 uA reference current into the pin from ``vdd``
   * - ``fine0`` to ``fine3``
     - input
     - fine code, binary, ``fine0`` least significant, CMOS levels
   * - ``en0`` to ``en5``
     - input
     - weight enables of 5, 8, 21, 55, 144 and 377 unit fingers, CMOS levels
   * - ``vcm``
     - output
     - common-mode reference for the stage that drives the inputs (gates only)

Tuning register
~~~~~~~~~~~~~~~

``rtl/tune_ctrl.sv`` holds the coarse and fine codes and drives the filter's code
pins from flip-flops. Its outputs ``fine[3:0]`` and ``en[5:0]`` connect to
``fine0`` to ``fine3`` and ``en0`` to ``en5``. Set the codes on ``coarse_in`` and
``fine_in`` and raise ``load`` for one clock edge. The new code reaches the pins
about 5 ns after that edge (``cosim`` bench), and the filter settles into the new
band within a microsecond at the top code.

.. list-table:: Tuning register ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - register clock, 50 MHz or less
   * - ``rst_n``
     - input
     - asynchronous reset, active low; released on the second rising clock edge after it rises
   * - ``load``
     - input
     - load strobe, sampled on the rising clock edge
   * - ``coarse_in[3:0]``
     - input
     - coarse code to load, 0 to 10; 11 to 15 load as 10
   * - ``fine_in[3:0]``
     - input
     - fine code to load, 0 to 15
   * - ``coarse[3:0]``
     - output
     - coarse code in force, for read-back
   * - ``fine[3:0]``
     - output
     - fine code pins
   * - ``en[5:0]``
     - output
     - weight enables, decoded from the coarse code

.. list-table:: Tuning registers
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Loaded from
     - Note
   * - coarse
     - 4
     - 5
     - ``coarse_in`` on ``load``
     - codes 11 to 15 clamp to 10, so no code turns every weight off
   * - fine
     - 4
     - 8
     - ``fine_in`` on ``load``
     - drives ``fine[3:0]``
   * - en
     - 6
     - ``001000``
     - decoded from the clamped ``coarse_in`` on ``load``
     - by the coarse code table below

The coarse code c divides by x^n with n = 10 - c. An odd n enables the one weight
x^n, and an even n every weight below x^(n+1), whose sum is x^n because
x^2 = x + 1.

.. list-table:: Coarse codes
   :header-rows: 1

   * - Code
     - ``en[5:0]``
     - Diode fingers
     - Division
   * - 0
     - ``111111``
     - 610
     - x^10 = 122.99
   * - 1
     - ``100000``
     - 377
     - x^9
   * - 2
     - ``011111``
     - 233
     - x^8
   * - 3
     - ``010000``
     - 144
     - x^7
   * - 4
     - ``001111``
     - 89
     - x^6
   * - 5
     - ``001000``
     - 55
     - x^5
   * - 6
     - ``000111``
     - 34
     - x^4
   * - 7
     - ``000100``
     - 21
     - x^3
   * - 8
     - ``000011``
     - 13
     - x^2
   * - 9
     - ``000010``
     - 8
     - x
   * - 10
     - ``000001``
     - 5
     - 1

Choosing a code
~~~~~~~~~~~~~~~

Pick the coarse code whose band holds the cutoff you need, and then the fine code
within it. Each band spans fine 0 to 15, about 2.2:1, and adjacent bands overlap at
every corner, so the fine code is the only trim you need. The table gives the
cutoff at tt at fine 0, 8 and 15, all from the sign-off run on the extracted array.
Fine 0 and 15 come from its ``ac`` bench, with the lowest and highest over the five
corners in parentheses, and fine 8 from the transistor filter of its ``model``
bench, which runs at tt only. No run of the current design gives fine 8 at the other
corners, so that column has no spread.

.. generated table code_cutoff, written by doc/plots.py

.. list-table::
   :header-rows: 1

   * - coarse
     - fine 0
     - fine 8
     - fine 15
   * - 0
     - 64.6 kHz (43.9 kHz to 91.5 kHz)
     - 111 kHz
     - 136 kHz (95.5 kHz to 189 kHz)
   * - 1
     - 103 kHz (70.1 kHz to 146 kHz)
     - 177 kHz
     - 218 kHz (154 kHz to 303 kHz)
   * - 2
     - 163 kHz (111 kHz to 232 kHz)
     - 278 kHz
     - 341 kHz (240 kHz to 477 kHz)
   * - 3
     - 257 kHz (176 kHz to 368 kHz)
     - 441 kHz
     - 544 kHz (386 kHz to 761 kHz)
   * - 4
     - 407 kHz (278 kHz to 588 kHz)
     - 697 kHz
     - 857 kHz (606 kHz to 1.2 MHz)
   * - 5
     - 638 kHz (436 kHz to 925 kHz)
     - 1.1 MHz
     - 1.36 MHz (978 kHz to 1.91 MHz)
   * - 6
     - 1 MHz (685 kHz to 1.46 MHz)
     - 1.74 MHz
     - 2.15 MHz (1.54 MHz to 3.02 MHz)
   * - 7
     - 1.55 MHz (1.06 MHz to 2.27 MHz)
     - 2.72 MHz
     - 3.39 MHz (2.45 MHz to 4.75 MHz)
   * - 8
     - 2.47 MHz (1.69 MHz to 3.64 MHz)
     - 4.39 MHz
     - 5.5 MHz (3.99 MHz to 7.72 MHz)
   * - 9
     - 3.83 MHz (2.64 MHz to 5.69 MHz)
     - 6.96 MHz
     - 8.79 MHz (6.35 MHz to 12.4 MHz)
   * - 10
     - 6.17 MHz (4.2 MHz to 9.28 MHz)
     - 11.4 MHz
     - 14.5 MHz (10.2 MHz to 20.6 MHz)

.. end of table code_cutoff

.. image:: figures/response.png

.. image:: figures/fine_top.png

Performance
-----------

The table gives each row of the specification and of the project at its worst over
the corners and mismatch samples that the row takes, from the sign-off run on the
extracted array. Rows marked unmet stand on the pending list with their reasons and
best figures (see "Unmet rows" below).

.. generated table results, written by doc/plots.py

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - status
   * - ``cutoff_low``
     - <= 100 kHz
     - 91.49 kHz
     - ff_cold
     - met
   * - ``cutoff_high``
     - >= 10 MHz
     - 10.24 MHz
     - ss_hot
     - met
   * - ``band_overlap``
     - >= 5 %
     - 29.44 %
     - ff_cold
     - met
   * - ``coarse_step``
     - <= 8 %
     - 5.221 %
     - tt sample 23
     - met
   * - ``gain_top``
     - -0.5 to 0.5 dB
     - 0.3914 dB
     - ff_cold
     - met
   * - ``gain_bottom``
     - -0.5 to 0.5 dB
     - -0.4211 dB
     - ss_hot
     - met
   * - ``butterworth``
     - <= 0.5 dB
     - 0.31 dB
     - ff_cold
     - met
   * - ``channel_select``
     - >= 22 dB
     - 24.92 dB
     - tt
     - met
   * - ``hd3``
     - <= -40 dBc
     - -41.87 dBc
     - ff_cold fine=0
     - met
   * - ``hd3_stretch``
     - <= -46 dBc
     - -41.87 dBc
     - ff_cold fine=0
     - stretch, unmet
   * - ``noise``
     - <= 150 uV
     - 231.2 uV
     - tt
     - unmet, pending
   * - ``dynamic_range``
     - >= 50 dB
     - 43.69 dB
     - tt
     - stretch, unmet
   * - ``power``
     - <= 1.2 mW
     - 1.137 mW
     - tt
     - met
   * - ``fine_span``
     - >= 2
     - 2.155
     - ff_cold
     - met
   * - ``cmfb_stability``
     - >= 45 deg
     - 48.36 deg
     - ff_cold
     - met
   * - ``startup``
     - <= 100 us
     - 24.98 us
     - ss_cold
     - met
   * - ``model_agreement``
     - <= 3 %
     - 0.7925 %
     - tt
     - met
   * - ``logic_bench``
     - <= 0
     - 0
     - tt
     - met
   * - ``logic_setup``
     - >= 0 ns
     - 9.647 ns
     - tt
     - met
   * - ``logic_hold``
     - >= 0 ns
     - 0.1388 ns
     - tt
     - met
   * - ``logic_route``
     - <= 0
     - 0
     - tt
     - met
   * - ``cutoff_low_unloaded``
     - <= 100 kHz
     - 96.5 kHz
     - ff_cold
     - met
   * - ``coarse_step_fine_edges``
     - <= 8 %
     - 4.703 %
     - ff_hot
     - met
   * - ``coarse_step_fine_top``
     - <= 8 %
     - 3.953 %
     - ss_cold
     - met
   * - ``fine_step_top``
     - <= 10 %
     - 14.86 %
     - ss_hot
     - unmet, pending
   * - ``fine_monotonic_top``
     - >= 0 %
     - 2.249 %
     - ss_cold
     - met
   * - ``rejection_every_code``
     - >= 22 dB
     - 19.97 dB
     - ss_cold
     - unmet, pending
   * - ``trim_common_mode``
     - <= 20 mV
     - 9.027 mV
     - ff_cold sample 1
     - met
   * - ``trim_margin``
     - >= 100 mV
     - 458 mV
     - ff_cold sample 3
     - met
   * - ``trim_margin_typical``
     - >= 100 mV
     - 542.3 mV
     - tt sample 3
     - met
   * - ``gain_spread_top``
     - -0.5 to 0.5 dB
     - 0.4596 dB
     - tt, 3sigma of 30 samples
     - met
   * - ``gain_spread_bottom``
     - -0.5 to 0.5 dB
     - 0.9991 dB
     - tt, 3sigma of 30 samples
     - unmet, pending
   * - ``startup_supply_ends``
     - <= 100 us
     - 32.82 us
     - ss_cold vdd=1.32
     - met
   * - ``cmfb_middle_codes``
     - >= 45 deg
     - 48.36 deg
     - ff_cold
     - met
   * - ``channel_select_with_logic``
     - >= 22 dB
     - 24.91 dB
     - tt
     - met
   * - ``logic_pins``
     - <= 0
     - 0
     - tt
     - met
   * - ``model_ratio_step``
     - <= 8 %
     - 3.473 %
     - tt
     - met

.. end of table results

Noise
~~~~~

The integrated differential output noise from 1 kHz to 2 fc at code 10, fine 15,
tt is 231.2 uV rms (``noise`` bench, ``.noise`` on the extracted array), which misses
the specification's 150 uV. The dynamic range for a 100 mVpp differential output is
43.7 dB. The input pairs alone give about 115 uV, and the mirror chain more than
twice their noise power. The plates' triode returns appear in ``.noise`` with the
plates.

.. image:: figures/noise.png

Linearity
~~~~~~~~~

HD3 at 100 mVpp differential output at fc/4, code 10, from the ``hd3`` bench of the
sign-off run (transient on the extracted array, HD3 from the FFT):

.. generated table hd3, written by doc/plots.py

.. list-table::
   :header-rows: 1

   * - corner
     - fine 0
     - fine 15
   * - tt
     - -44.9 dBc at 100 mVpp
     - -56.7 dBc at 100 mVpp
   * - ss_cold
     - -42.5 dBc at 100 mVpp
     - -55.8 dBc at 100 mVpp
   * - ff_hot
     - -45.9 dBc at 100 mVpp
     - -57.5 dBc at 100 mVpp
   * - ss_hot
     - -47.2 dBc at 100 mVpp
     - -58.3 dBc at 100 mVpp
   * - ff_cold
     - -41.9 dBc at 100 mVpp
     - -54.0 dBc at 100 mVpp

.. end of table hd3

HD3 is worst at fine 0, where the pair's tail current is lowest against its gm, and
at ff_cold, where the PMOS beta is highest. The plot shows the same figures.

.. image:: figures/hd3.png

Power, start-up and recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.2 V, tt, code 10, fine 15 the filter draws 1.137 mW (``power`` bench,
transient). After a supply ramp every output common mode stays within 20 mV of
``vcm`` from at most 32.8 us on (``startup`` bench at every corner and at both
supply ends, code 0, fine 0 and code 10, fine 15). From outputs preset at a rail,
the ``presets`` bench (``make presets``, extracted array, before the clamp on ``vcm``,
which lowers ``vcm`` at 1.32 V and was not run since) gave these recovery times
to within 20 mV of ``vcm``:

=========  ==================  ==================  ===================
Corner     Code 0, from vss    Code 0, from vdd    Code 10, either rail
=========  ==================  ==================  ===================
tt         18.8 us             109.5 us            0.62 us
ss_cold    19.0 us             168.5 us            0.75 us
ss_hot     17.7 us             149.9 us            0.78 us
ff_cold    29.1 us             77.7 us             0.47 us
ff_hot     14.7 us             42.1 us             0.52 us
=========  ==================  ==================  ===================

Recovery from ``vdd`` at code 0 is slow because only the code-0 currents discharge
the 10 pF of plates, and the start-up chargers only pull up. No row claims it, so
allow 170 us after such an event before you use the lowest band.

Channel select
~~~~~~~~~~~~~~

A tone at fc/4 and an equal blocker at 4 fc at the top code come out 24.9 dB apart
in a transient of the whole circuit at tt (``main`` bench, extracted array). In the
``cosim`` bench the tuning register, co-simulated in Icarus through ``d_cosim``,
leaves reset at coarse 5 and loads coarse 10, fine 8 while both tones run. The pins
move from ``001000`` to ``000001`` within 4.7 ns of the load edge, the common mode
stays within 11.6 mV of ``vcm``, the output envelope settles within 0.12 us, and the
rejection over the last 8 periods is 24.9 dB (sign-off run, tt).

Tuning logic
------------

``tune_ctrl`` is 16 flip-flops: a two-stage reset synchroniser, the coarse
read-back, the fine code and the six enables, which are decoded ahead of their
register so that the pins never glitch. A reset asserts at once and is released on
the second rising clock edge after ``rst_n`` rises, so a ``load`` held high through
the release is taken on the third edge.

The logic bench (``rtl/logic_bench.py``) runs a self-checking Icarus testbench
whose reference decoder finds, for each code, the enables whose weights add up to
x^(10 - c). It loads every coarse code from 0 to 15 with every fine code at least
once, checks the clamp, the hold with ``load`` low, the reset values and the
asynchronous assertion and synchronous release of reset, and runs 300
pseudo-random cycles against a model register, 505 checks in all. An Icarus reset
test counts every unknown output bit in reset and after its release (140 bits), and
the same bench runs again in Verilator, after a lint with every warning counted.
All of these pass with zero failures in the sign-off run.

The register is taken through the kit's stock OpenROAD flow by ``flow/run_flow.py``
(``make flow``), with a 20 ns clock, input and output delays of a quarter of the
period, and a 5 % derate on both corners:

.. list-table:: Tuning register after the flow (sign-off run)
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack, slow corner (1.08 V, 125 C)
     - 9.65 ns
   * - worst hold slack, fast corner (1.32 V, -40 C)
     - 0.139 ns
   * - routing and DRC violations
     - 0
   * - standard cells (16 flip-flops), without fill
     - 88
   * - cell area, core area
     - 1424 um2, 4411 um2
   * - die
     - 104 um by 104 um

.. image:: figures/tune_ctrl_layout.png

The picture is the routed layout of the sign-off run's ``flow`` bench, drawn by
``layout/plot_layout.py`` (``make logic-plot``).

OTA model
---------

``model/ota.va`` is a Verilog-A model of one OTA, compiled by OpenVAF. A
differential input v gives the pair current gm (v - a3 v^3). It passes the feed pole
``fx`` and the mirror pole ``fp`` at the array's diode node, and half of it then
reaches the outputs directly while the other half passes the PMOS mirror's pole
``fq`` as well. Each output side adds its conductance ``go`` and capacitance
``co``, each input side its capacitance ``ci``. A common-mode hold stands in for
the common-mode loop. The model filter puts four such OTAs on the same plates,
triode returns (with the filter's own DAC and replica for their gate line) and loads
as the transistor filter, with the measured sense load
of each common-mode loop on its node.

The ``model`` bench of the sign-off run takes every parameter from block benches at
the corner of the comparison, on the extracted array: it drives one ``ota`` and one
``ota_input`` with their own DAC, bias and common-mode loop at every coarse code and
fits gm and the poles to the short-circuit transconductance from a thirtieth to four
times each code's cutoff, and ``go``, ``co`` and ``ci`` to the admittances from a
quarter to twice it. At tt, fine 8:

.. generated table model_parameters, written by doc/plots.py

.. list-table::
   :header-rows: 1

   * - coarse
     - gm (uS)
     - fp (MHz)
     - go (uS)
     - co (fF)
   * - 0
     - 2.642
     - 18.9
     - 0.3149
     - 249.4
   * - 5
     - 26.09
     - 58.82
     - 2.899
     - 247.1
   * - 10
     - 250.8
     - 49.52
     - 17.11
     - 249.4

Input capacitance of each side: 135 fF. Sense load of each common-mode loop on each side of its node: 19.4 fF. The input OTA's gm is 1.068 times the others' at code 10.

.. end of table model_parameters

It then runs the transistor filter and the model filter at the eleven coarse codes,
fine 8, and compares their cutoffs. The specification allows 3 %:

.. generated table model, written by doc/plots.py

.. list-table::
   :header-rows: 1

   * - coarse
     - transistors
     - model
     - difference
   * - 0
     - 111 kHz
     - 111 kHz
     - -0.06 %
   * - 1
     - 177 kHz
     - 177 kHz
     - +0.03 %
   * - 2
     - 278 kHz
     - 278 kHz
     - -0.03 %
   * - 3
     - 441 kHz
     - 441 kHz
     - +0.02 %
   * - 4
     - 697 kHz
     - 697 kHz
     - -0.00 %
   * - 5
     - 1.1 MHz
     - 1.1 MHz
     - +0.03 %
   * - 6
     - 1.74 MHz
     - 1.74 MHz
     - +0.08 %
   * - 7
     - 2.72 MHz
     - 2.73 MHz
     - +0.13 %
   * - 8
     - 4.39 MHz
     - 4.39 MHz
     - +0.13 %
   * - 9
     - 6.96 MHz
     - 6.98 MHz
     - +0.21 %
   * - 10
     - 11.4 MHz
     - 11.5 MHz
     - +0.79 %

.. end of table model

The model's fitted mirror ratios keep each coarse step within 3.3 % of 1.618 at tt
(the project's row ``model_ratio_step``).

``make sweep`` runs the model over every coarse by every fine code at every corner,
with gm, the poles and the admittances measured at fine 0, 8 and 15 of every code and
interpolated in between, and the third-order coefficient from a 100 mV transient at
code 10, fine 0 and 15. It also records HD3 against output swing and a long output
spectrum, which are too long for CI. On the drain-switched array the sweep stopped at
its own check of the transconductance fit at tt, ff_hot and ss_hot (2.3 % to 2.9 %
at code 10, fine 0, against 2 %), because the model's three poles no longer describe
the array there (design notes), and it has not been run since the clamp on ``vcm``.
No sweep table is therefore given. The spectrum below
comes from the sweep of the design before the drain switches, the triode returns and
the capacitor ratio of 0.61: 128 periods of a 100 mVpp tone at fc/4, code 10, fine
15, tt.

.. image:: figures/spectrum_model.png

Layout
------

.. image:: figures/mirror_array_layout.png

One OTA's mirror array is drawn by ``layout/mirror_array.tcl`` in Magic, 176 um by
229 um (40,398 um2 in the sign-off run). Both halves share 17 rows of 81 finger slots
at a pitch of 1.56 um, and every weight, sink, standing sink and feed device of each
half has its centroid at the array's centre, with a dummy finger at each row's end
and a substrate tie row under every row. The gate and source switches, the
pull-downs, the cascodes and the enable inverters sit in rows below the array. The
drains of x^5, x^7 and x^9 reach their diode node through NMOS drain switches at a
hub at each half's own end of the last source-switch row, so at code 10 their
junctions and drain tracks are off the diode node. The layout has zero DRC errors
and matches the schematic in LVS, and its extraction (capacitance only, parallel
fingers merged into 103 devices) is what every filter bench simulates (``signoff
run signoff/mirror_array.toml``). The project's own check measures the farthest N+
from a substrate tie against LU.b (20 um) and the spacing of wide lines
(``make kit-rules``): 9.35 um for the farthest N+ from a tie, and 0.59 um
for the least space of wide Metal1 lines (0.22 um allowed).

The array alone keeps its ten coarse steps within 5.65 % of 1.618 in the worst of
30 mismatch samples at tt, and its code-10 pole is 68.6 MHz at tt and 57.5 MHz at
ff_hot (``array`` bench, ``signoff sim --samples 0``, extracted), and the steps
come from the CI sign-off run. Each diode node carries about 250 fF of wiring.
The picture is drawn from the GDS by ``layout/plot_layout.py`` (``make
layout-plot``).

Unmet rows
----------

These rows miss their limits, each after three or more recorded attempts with its
analysis in the design notes, and stand on the pending list with their best figures.
The worst figures are in the results table above, from the sign-off run on the
extracted array.

* ``noise``: 231.2 uV against 150 uV at tt. Meeting it needs about 2.2 times the
  capacitance and gm, which would take about 2.2 mW against the 1.2 mW limit. The
  locked row is marked out of reach, with its three attempts recorded under
  ``doc/records``.
* ``gain_spread_bottom``: 1.00 dB at three sigma at code 0, where the outputs run in
  weak inversion.
* ``fine_step_top`` (project): the first DAC step raises the top cutoff by 14.85 % at
  ss_hot against 10 %.
* ``rejection_every_code`` (project): 19.97 dB at 4 fc at ss_cold, code 10, fine 15
  against 22 dB. The plates' triode returns follow the diode's gm but not its
  capacitance, so the top codes are over-compensated at the slow corners.

The stretch goals are not met and gate nothing: HD3 of -46 dBc is missed at fine 0
(worst -41.9 dBc, ff_cold), and the dynamic range is 43.7 dB at tt against 50 dB.

Runs
----

The tables marked as written by ``doc/plots.py``, and the response, fine-step, noise
and HD3 plots, come from the sign-off run (its ``build/signoff/neefil``) of
2026-12-26. The model spectrum comes from the sweep of the design before the drain
switches, the triode returns and the capacitor ratio of 0.61 (see "OTA model").
``python3 doc/plots.py`` writes the tables and plots again from a sign-off run, and
draws the spectrum and the model's HD3 curves only when it is given a sweep of the
same sources (``--sweep``). The preset
recovery is from ``make presets`` on the extracted array, recorded in the design
notes, and the flow's cell count and area are from the reports of the sign-off
run's ``flow`` bench.
