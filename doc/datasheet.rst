Neefil datasheet
================

Neefil is a fully differential second-order Butterworth gm-C low-pass filter for
the baseband of a low-IF receiver, built with 1.2 V ``sg13_lv`` devices on IHP
SG13G2. Four OTAs form a Tow-Thomas biquad on two pairs of MIM integrating
capacitors. Each OTA divides its pair current through a golden-ratio mirror array
(the coarse code, six enables), and a 4-bit tail DAC sets the pair current (the
fine code). One common-mode loop holds each filter node.

The mirror array of every OTA is drawn (see "Drawn mirror array" below). The
tables of cutoffs and corner figures further down come from the first cut's
schematics with estimated wire loads, simulated by ``signoff sim`` one bench at one
corner, and the coarse- and fine-step rows of the top band and the stretch goals
from CI's ``signoff run`` of that cut on 2026-12-25. They are kept as the record of
the schematic. The figures on the extracted array, the worst at each row with its
margin, are in the README's results table. No figure comes from the model, which
is not built yet.

Ports
-----

.. list-table::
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
     - fine code, binary, ``fine0`` is the least significant bit
   * - ``en0`` to ``en5``
     - input
     - coarse enables of weights 5, 8, 21, 55, 144 and 377 unit fingers
   * - ``vcm``
     - output
     - common-mode reference for the stage that drives the input

Coarse codes
------------

A code enables the weights listed below on the diode side of each mirror, against
an output device of 5 unit fingers, so the OTA's gm and the cutoff divide by the
sum. The tuning logic, which is not built yet, is to clamp codes 11 to 15 to 10, so
that no code turns every weight off.

.. list-table::
   :header-rows: 1

   * - Code
     - Enables
     - Diode fingers
   * - 0
     - ``en0`` to ``en5``
     - 610
   * - 1
     - ``en5``
     - 377
   * - 2
     - ``en0`` to ``en4``
     - 233
   * - 3
     - ``en4``
     - 144
   * - 4
     - ``en0`` to ``en3``
     - 89
   * - 5
     - ``en3``
     - 55
   * - 6
     - ``en0`` to ``en2``
     - 34
   * - 7
     - ``en2``
     - 21
   * - 8
     - ``en0``, ``en1``
     - 13
   * - 9
     - ``en1``
     - 8
   * - 10
     - ``en0``
     - 5

Cutoff at typical
-----------------

The -3 dB cutoff against the gain at fc/10, at tt (``ac`` bench, schematic). Each
band spans fine codes 0 to 15, and adjacent bands overlap.

.. list-table::
   :header-rows: 1

   * - Code
     - Fine 0 (kHz)
     - Fine 15 (kHz)
   * - 0
     - 61.4
     - 129.5
   * - 1
     - 97.4
     - 203.8
   * - 2
     - 154.0
     - 319.9
   * - 3
     - 242.9
     - 500.7
   * - 4
     - 382.5
     - 782.0
   * - 5
     - 600.5
     - 1221.6
   * - 6
     - 941.8
     - 1922.7
   * - 7
     - 1476.3
     - 3049.6
   * - 8
     - 2331.5
     - 4924.5
   * - 9
     - 3760.6
     - 8165.9
   * - 10
     - 6174.1
     - 13813.8

.. image:: figures/response.png

.. image:: figures/fine_top.png

The plots and the table are made by ``doc/plots.py`` from the files of the ``ac``
run at tt.

Performance over the corners
----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Bottom cutoff, code 0, fine 0 (kHz)
     - 100 or less
     - 61.4
     - 43.6
     - 39.0
     - 98.0
     - 68.8
   * - Top cutoff, code 10, fine 15 (MHz)
     - 10 or more
     - 13.81
     - 11.41
     - 10.11
     - 18.84
     - 16.47
   * - Least band overlap (%)
     - 5 or more
     - 29.7
     - 33.2
     - 36.0
     - 18.5
     - 19.2
   * - Gain at fc/10, code 10 (dB)
     - within 0.5
     - 0.35
     - 0.35
     - 0.32
     - 0.36
     - 0.40
   * - Gain at fc/10, code 0 (dB)
     - within 0.5
     - 0.30
     - -0.28
     - -0.40
     - 0.39
     - 0.19
   * - Largest rise above the fc/10 gain (dB)
     - 0.5 or less
     - 0.02
     - 0.03
     - 0.03
     - 0.05
     - 0.45
   * - HD3, fine 0, 100 mVpp at fc/4 (dBc)
     - -40 or less
     - -44.1
     - -42.3
     - -46.3
     - -41.2
     - -43.4
   * - HD3, fine 15 (dBc)
     - -40 or less
     - -56.4
     - -55.1
     - -57.3
     - -54.7
     - -56.7
   * - Largest coarse-step error, fine 0 (%)
     - 8 or less (project)
     - 3.1
     - 1.8
     - 2.8
     - 3.8
     - 3.3
   * - Largest coarse-step error, fine 15 (%)
     - 8 or less (project)
     - 4.6
     - 2.5
     - 5.0
     - 4.8
     - 5.2
   * - Largest rise between fine codes, code 10 (%)
     - 10 or less (project)
     - 9.5
     - 10.6, missed
     - 11.2, missed
     - 7.5
     - 8.9
   * - Least rise between fine codes, code 10 (%)
     - 0 or more (project)
     - 3.9
     - 4.0
     - 4.1
     - 3.1
     - 3.2
   * - OTA fine span, gm at fine 15 over fine 0
     - 2.0 or more
     - 2.23
     - 2.37
     - 2.40
     - 2.05
     - 2.13
   * - Common-mode phase margin, worst node and code (degrees)
     - 45 or more
     - 54.1
     - 56.2
     - 64.4
     - 51.7
     - 52.5
   * - Start-up to 20 mV of ``vcm`` (us)
     - 100 or less
     - 64.2
     - 75.6
     - 46.7
     - 75.1
     - 38.8
   * - Recovery from outputs preset at ``vdd``, code 0 (us)
     - recorded
     - 135
     - 161
     - 164
     - 112
     - 67

Rows marked (project) are the project's own, beside the specification's. The
largest rise between fine codes misses its 10 % at ss_cold and ss_hot: the first
DAC step adds 23 % to the tail current with the base at 4.27 units, which the
bottom cutoff at ff_cold needs (design notes).

At tt the filter draws 1.12 mW at code 10, fine 15 (``power`` bench), and the
channel-select transient gives 23.4 dB between a tone at fc/4 and an equal blocker
at 4 fc (``main`` bench). Over 30 mismatch samples at tt the largest coarse-step
error is 5.7 % (``steps`` bench). At code 0, fine 0 the output common mode stays
within 5.6 mV of ``vcm`` in 30 mismatch samples at each of ff_cold, ff_hot and
ss_cold (``trim`` bench).

Noise
-----

The integrated differential output noise from 1 kHz to 2 fc at code 10, fine 15,
tt is 224 uV rms (``.noise``, schematic), which misses the 150 uV limit. The
dynamic range for 100 mVpp differential is 44.0 dB. The input pairs give about a
third of the noise power, the enabled mirror weight about a fifth and the PMOS
mirrors about a quarter. The plates' ``rppd`` resistors do appear in ``.noise``,
at under 1 % of the total. The design notes give the analysis and the attempts.

Stretch goals
-------------

The specification's stretch goals are not met, and gate nothing: HD3 of -46 dBc or
less is met only at ss_hot at fine 0 (worst -41.2 dBc, ff_cold), and at every
corner at fine 15 (``hd3`` bench); the dynamic range is 44.0 dB at tt against
50 dB (``noise`` bench). Both from CI's ``signoff run`` on a clean clone,
2026-12-25, schematic.

Drawn mirror array
------------------

.. image:: figures/mirror_array_layout.png

One OTA's mirror array is drawn by ``layout/mirror_array.tcl`` in Magic, 160 um by
233 um (37,344 um2). Both halves share 19 rows of 73 finger slots at a pitch of
1.56 um, and every weight, sink, standing sink and feed device of each half has its
centroid at the array's centre, with a dummy finger at each row's end and a
substrate tie row under every row. The gate and source switches, the pull-downs,
the cascodes and the enable inverters sit in rows below the array. The layout has
zero DRC errors and matches the schematic in LVS, and its extraction (capacitance
only, parallel fingers merged into 97 devices) is what every filter bench
simulates (``signoff run`` of the mirror array, 2026-12-25). The project's own check gives 7.68 um for the farthest N+ from a
substrate tie (LU.b allows 20 um) and finds no wide line closer to a neighbour
than the kit allows (``make kit-rules``).

The array alone keeps its ten coarse steps within 5.9 % of 1.618 in the worst of
30 mismatch samples at tt, and its code-10 pole is 31 MHz at tt (``array`` bench,
extracted, CI's ``signoff run`` on a clean clone, 2026-12-25). Each diode node carries about
470 fF of wiring, which lowers that pole from 54 MHz on the schematic, and the top
band peaks by up to 1.9 dB at ff_hot. The rows that the drawn array misses are
stated in the README and in the pending list.

The picture is drawn from the GDS by ``layout/plot_layout.py`` (``make
layout-plot``).

Open items
----------

The rows still open, and the parts not built yet, are listed with their reasons in
the sign-off's pending list (``signoff/pending``), which CI prints. The model, the
tuning logic and their planted faults are among them, and so are the rows that the
drawn mirror array misses.
