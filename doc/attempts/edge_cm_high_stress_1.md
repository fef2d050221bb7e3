# edge_cm_high_stress, attempt 1

Row edge_cm_high_stress, edges bench, both pins at vdd (the bench clips vinp1_v = vinn1_v = 1.98 V
to vdd), at slow and fast (worst |Vgs|, |Vgd|, |Vds| of every 1.8 V device on a plate line or a top
plate over the run, at most 1.98 V). The comparator and the ready detector extracted, the other
cells from their schematics; `signoff sim` of the edges bench at each corner.

- Before (commit d97bef6, fast): 2.130 V on the comparator's input device M1, gate to drain, at the
  first clkc rise 13 ns after the sampling edge: its gate on topn at -0.120 V, its drain dip
  precharged to vdd and kicked to 2.010 V by the clkc edge. The pins at 1.98 V leave both top
  plates at vcm - k x 1.08 V = -0.12 V once hold moves the halves to vrefp and vrefn, and the pair,
  off, decides nothing: the period ends without a code. Before that edge M1 already holds 2.10 V
  from hold on. The input switch's segments reach 2.016 V (gate to drain) 2.7 ns after the first
  clks rise, where the booster's gate g dips to -0.036 V at turn-on with vin at vdd.
- Change: a second latch in gavit_range (commit 09812be): topp and topn side by side against one
  long device (0.42/4 um) on vcm. When both plates are below about 0.5 V the reference side wins,
  range_err rises and the comparator's clkc is held low for the rest of the period.
- After (commit 09812be, fast): 2.101 V on M1 and M2, gate to drain, from hold on (254.7 ns): gate at
  -0.121 V, drain at vdd. range_err rises 7.7 ns after the sampling edge, before the first clkc
  rise, so the clkc kick is gone. The next conversion is right (error 0), and the input segments'
  2.015 V at power-up is unchanged. At slow (commit 33ddd66, the netlists of 09812be): 1.711 V
  for 1.949 V, range_err high 11.9 ns after the sampling edge, the next conversion right.
- Analysis: what is left is the sampled state itself. Any device between a top plate below vss and
  a node at vdd exceeds the rule at vdd = 1.98 V, and the comparator's precharged drains are such a
  node from hold on, before any detector on the top plates can act. Removing it needs the plates
  to stay above vss at hold, that is a choice of the rails at hold made before the plates move
  (attempt 2), or a comparator whose drains do not rest at vdd while its inputs can be below vss,
  which belongs to the comparator's redraw. The 2.015 V of the input segments at power-up is the
  booster's own turn-on with vin at vdd and belongs to the switch (boot_stress).
