Noise attempt 3: larger plates and tails
========================================

Change
  Both integrating capacitors and every tail current 15.6 % larger (37 tail
  fingers), so kT/C falls while the cutoff holds.

Run
  ``noise`` and ``power`` benches, ``signoff sim`` at tt, schematic mirror array,
  top code, fine 15; the ``noise`` bench again on the extracted array.

Figures
  ``vn_uv`` = 208 on the schematic, with ``p_mw`` = 1.17; ``vn_uv`` = 234 on the
  extracted array.

Result
  Not met against 150 uV, and not kept. Reaching
  150 uV needs about 2.2 times the capacitance and gm, about 2.2 mW against the
  1.2 mW limit (analysis in the design notes, "Integrated noise"). The full
  printout of the runs was not kept; the figures are those written into the
  design notes when they were made.
