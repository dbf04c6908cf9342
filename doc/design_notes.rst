Design notes
============

Each note records a failure met while designing Neefil, its cause and the fix or
the attempts so far. Figures name the run that gave them. "Schematic" means the
xschem netlists simulated by ``signoff sim`` or ``signoff run`` with estimated
wire loads, and no figure here comes from a drawn layout.

Trim branch stability over the codes
------------------------------------

The plan's trim branch is one device driven by ``vctl`` above a limiter. Its
transconductance follows the branch current, from about 0.4 uS at code 0, fine 0
to about 150 uS at code 10, fine 15, and the node capacitance changes from 5 pF
to 10 pF between v1 and v2, so the unity-gain frequency of the common-mode loop
moves over about 1000:1. A hand calculation showed that an error amplifier with
its own dominant pole puts two integrators in the loop at code 10, and that a
lead-lag network to cure it needs several hundred picofarads for the code-0 zero.

Fix: each trim branch is an NMOS steering pair whose tail is the limiter. One
drain pulls from the PMOS mirror diode (gate ``vctl``), the other dumps to vdd
(gate ``vctlb``). The share steered depends only on ``vctl - vctlb``, so the
``cmfb`` can be a wideband, low-gain amplifier with a fixed output level, and the
filter node stays the dominant pole at every code. The ``cmfb`` bench at tt gave
a worst phase margin of 55 degrees (schematic, ``signoff sim`` at tt).

Source surplus from DIBL at code 0
----------------------------------

With the feed device's drain on the PMOS mirror diode (about 0.85 V) and the sink
devices at ``vcm`` (about 0.3 V), the source path out-ran the sink path by about
60 % of a unit at code 0, where every output device is in weak inversion. A
steering sweep of one OTA with its outputs held at 0.3 V found no balance within
plus or minus 0.3 V (prototype netlist, tt).

Fix: an NMOS cascode on each feed device, with its gate on the pair's common
source. The feed drain then sits near ``vcm``, and the same sweep balanced within
plus or minus 60 mV at every code.

Limiter adding to gm
--------------------

A limiter on its own side's gate line passes the signal current of that side, so
the share steered into the mirror added to gm, and the share moved with the fine
code. The fine span of one OTA fell to 1.85. Splitting each limiter into two
halves, one on each gate line, makes the trim follow the common-mode current
only.

vcm following the fine code
---------------------------

The first ``bias`` cell built ``vcm`` from a replica of the tail on ``vtail``, so
``vcm`` moved from 0.53 V at fine 0 to 0.38 V at fine 15 (tt). The output devices'
VDS then changed with the fine code against the fixed VDS of the diode array, and
the fine span of one OTA fell to 1.86. The replica pair now runs from a fixed
current at the fine-15 density, so ``vcm`` follows process, supply and
temperature only. The span rose to 1.96 (``ota`` bench, schematic, tt).

Noise of the gate switches
--------------------------

At the top code the first cut gave 253 uV of integrated noise (``noise`` bench,
schematic, tt). The ``.noise`` contributions at 3 MHz put 44 % of the output
noise power in the NMOS halves of the two smallest gate switches, whose channel
resistance sits in series with the gate of the only enabled weight. The switches
keep 0.06 um of width for each finger but are never narrower than 3 um now, and
the figure fell to 204 uV. The noise row is still missed (see the pending list).

Off-weight leakage at ff_hot
----------------------------

At ff_hot an off NMOS finger of 2.1 um / 1.1 um leaks about 14 nA with its gate at
vss, so the 605 off fingers at code 10 drew about 7 uA of the 8.6 uA branch
current at fine 0. The diode node fell to 0.14 V, the mirror pole collapsed, and
the response peaked by 12.7 dB with HD3 at -18.6 dBc (``signoff run``, schematic,
ff_hot). Each weight now has a source switch of 2 um a finger, opened with its
gate switch, and every output device sits on an always-on device of the same
width a finger so that the ratios hold. The peaking at ff_hot fell to 1.2 dB.

Power
-----

With 1:1 PMOS mirrors the filter drew 1.27 mW at code 10, fine 15 (``power``
bench, schematic, tt), over the 1.2 mW limit, mainly because the steering pair
dumps the unused share of each limiter. The PMOS mirrors are now 1:2 with a
half-unit feed, and the limiter is 0.4 unit. The same bench gave 1.01 mW.
