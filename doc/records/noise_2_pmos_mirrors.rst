Noise attempt 2: PMOS mirrors at a lower gm/ID
==============================================

Change
  Each PMOS 1:2 mirror of the OTA core at half the width and twice the length,
  which halves its gm/ID at the same current and so lowers its drain noise current
  against the signal current it carries.

Run
  ``noise`` bench, ``signoff sim`` at tt, schematic mirror array, top code, fine 15.

Figures
  ``vn_uv`` = 208 (from 221).

Result
  Not met against 150 uV, and not kept. The full printout of the run was not
  kept; the figure is the one written into the design notes ("Integrated noise")
  when it was made.
