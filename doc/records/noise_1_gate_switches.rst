Noise attempt 1: wider gate switches
====================================

Change
  Every gate switch of the mirror array no narrower than 3 um (its PMOS twice as
  wide), where the smallest weights had switches of 0.3 um to 1.3 um. At the top
  code the switch of the one enabled weight sits in the diode's gate line, so its
  channel noise reached the outputs through the whole mirror chain.

Run
  ``noise`` bench, ``signoff sim`` at tt, schematic mirror array, top code, fine 15.

Figures
  ``vn_uv`` fell from 253 to 204. The 1:2 PMOS mirrors that the power limit
  later required raised it to 221, with the switches kept at 3 um.

Result
  Not met against 150 uV. The full printout of the run was not kept; the figures
  are those written into the design notes ("Integrated noise") when it was made.
