# edge_cm_high_stress, attempt 3

Row edge_cm_high_stress, edges bench, both pins at vdd, fast corner. The comparator and the ready
detector extracted, the other cells from their schematics.

- Before (commit 09812be, `signoff sim` of edges at fast): 2.101 V on the comparator's M1 and M2
  from hold on (attempt 1; attempt 2 was reverted).
- Change: attempt 2's latch and second step, with every line on a rail from hold on. At hold
  every half a goes to vrefp and every half b to vrefn, except the b halves of b7 and b5, which go
  to vrefp for the first 2.6 ns (pre = hold AND NOT hold2). That puts 0.656 of each array on vrefp
  and the rest on vrefn, so the plates sit at vcm + k (1.087 V - vin): 0.07 V with both pins at
  1.98 V and 1.91 V with both at 0 V (k = 0.93), both inside the rule. At hold2 b7 and b5 return
  to vrefn, unless the latch (now 0.42/3 um on vrefp, a threshold near 0.6 V) has found both
  plates low, in which case every half b goes to vrefp. Run on a copy of commit 33ddd66 with
  cells/gen_dac.py so changed, not committed.
- After (`signoff sim` of edges on that copy): at fast 2.016 V, again the input segments at
  power-up only (4.4 ns after the first clks rise, g at -0.036 V under vin at 1.98 V), the
  comparator's pair 1.963 V, range_err high and the next conversion right. vinp at vdd with vinn
  at 0 V at fast was unchanged (edge_f2_* met, code 1023).
- Harm: both pins at 0 V at slow gave 2.068 V (the detector's input devices and the top switch MT,
  the plates at 2.07 V 4.8 ns after the sampling edge, edge_cm_low_stress). As hold connects the
  lines, the a halves' PMOS rails lift the plates faster than the weaker NMOS rails hold the b
  lines, which start at 0 V, at vrefn, and the plates overshoot the 1.95 V that k = 0.941 gives
  at slow. Not kept.
- Analysis: one fixed first step must keep the plates within 0 to 1.98 V for both pins at vss and
  both at vdd. The fraction of each array on vrefp must lie between 0.59 and 0.72 in the static
  balance, and the overshoot of the rails' unequal strengths and the spread of k over the corners
  take that window away. The rails' choice has to be made before hold, from the input common
  mode seen while sampling, by a detector whose devices stand a pin at vdd (a g5v0d10v5 input
  pair, or a capacitive divider of the pins). What the row keeps at fast after that is the input
  booster's turn-on at power-up with vin at vdd (2.016 V), which is the switch's own stress and
  belongs to its redraw with boot_stress.
