# edge_cm_low_stress, attempt 3

Row edge_cm_low_stress, edges bench, both pins at 0 V, fast corner. The comparator and the ready
detector extracted, the other cells from their schematics.

- Before (commit 09812be, `signoff sim` of edges at fast): 2.132 V on the b0 rail PMOS MPPA0, gate
  to drain, 1.7 ns after the sampling edge: the input pin at -0.056 V and the b0 line at -0.127 V
  after the input switch's turn-off, the gate at 2.006 V as hold rises (attempt 1).
- Change: charge-cancelling dummies in gavit_boot, lvt NMOS with drain and source tied, gate on
  phib, which rises as the switch's gate g falls: one on each line with half the area of its
  segment (b4 and b3 at the minimum, 0.42/0.15 um), and one on vin with half the segments' whole
  area (22/0.15 um, nf = 4). Run on a copy of commit 33ddd66 with cells/gavit_boot.sch so changed,
  not committed.
- After (`signoff sim` of edges at fast on that copy): 2.050 V on the same device, the b0 line at
  -0.044 V and the pin at -0.019 V. phib, loaded by the dummies, now turns the discharge device on
  later: g was still at 0.43 V when hold rose, a threshold over the 0 V input, so break before make
  has lost its margin. The boot bench at fast on the same copy gave boot_stress 2.096 V for
  2.076 V.
- Not kept: the row is not met, and the change worsens boot_stress and the order of the switch's
  turn-off against hold.
- Analysis: the dummies take 0.08 V off the lines, but a line that is not exactly at or above
  vss still exceeds the rule on its rail PMOS at vdd = 1.98 V, whose gate hold's edge lifts a
  further 0.02 V. Meeting the row at fast needs both: no line below vss at the switch's turn-off
  (dummies driven by their own phase, timed against hold) and rail PMOS gates that stay at vdd
  through hold's edge, or rail PMOS that stand the voltage. That is the same work as boot_stress
  at fast, in the redrawn switch and rail drivers.
