# edge_cm_high_stress, attempt 2

Row edge_cm_high_stress, edges bench, both pins at vdd, fast corner. The comparator and the ready
detector extracted, the other cells from their schematics.

- Before (commit 09812be, `signoff sim` of edges at fast): 2.101 V on the comparator's M1 and M2,
  gate to drain, from hold on: the top plates at -0.121 V, the drains precharged to vdd
  (attempt 1).
- Change (commit f95d968): hold in two steps in gavit_dac. Every half a connects at hold, every
  half b 2.6 ns later (hold2 = hold AND hold delayed 2.6 ns). Between the two, a latch strobed
  1.3 ns after hold compares topp and topn, side by side, with one long device on vrefp (0.42/0.7
  um). When both plates are low it raises lof, and every half b goes to vrefp in place of vrefn,
  which leaves the plates near 0.45 V.
- After (commit f95d968, `signoff sim` of edges at fast): 2.016 V, on the input segments only
  (MSA9 and MSB9 of both switches, gate to drain, 4.4 ns after the first clks rise, g at -0.036 V
  under vin at 1.98 V). The comparator's pair is at 1.882 V, every rail device at or below vdd,
  range_err high, and the next conversion right (error 0).
- Harm (same commit): both pins at 0 V at slow gave 2.217 V on the top switch MT (edges,
  edge_cm_low_stress), and vinp at vdd with vinn at 0 V at fast put 2.109 V on the n-side MT (edges
  on a copy of the same netlists, not a row: edge_f2_* met and the code 1023). Reverted at commit
  33ddd66.
- Analysis: a half b left floating in the first step is in series with its line's small parasitic
  and holds its top plate no more. The first step then moves the plates by nearly the whole half a
  step, (1.5 V - vin) x 0.9 rather than x 0.47: with both pins at 0 V they rise to about 2.2 V.
  Every line must be on a rail from hold on. Attempt 3 keeps them so and moves only a few b
  halves at the second step.
