# edge_cm_low_stress, attempt 2

Row edge_cm_low_stress, edges bench, both pins at 0 V, fast corner. The comparator and the ready
detector extracted, the other cells from their schematics.

- Before (commit e01f6ad, `signoff sim` of edges at fast): 2.133 V on the rail PMOS MPPA0 of b0,
  gate to drain, 1.7 ns after the sampling edge (attempt 1): the line at -0.127 V after the input
  switch's turn-off, its gate at 2.006 V as hold rises.
- Change: the input booster's turn-off made slower, so that the segments' channel charge leaves
  through the pin while they still conduct: the discharge device M9 of gavit_boot at W = 1 um
  (nf = 1) for 4 um (nf = 2), and the rails' connection in gavit_dac moved 1.7 ns later (psd =
  phi_s delayed 2.6 ns for 0.9 ns), so that they still connect after the switch is off. Run on a
  copy of commit 09812be with these two edits, not committed.
- After (`signoff sim` of edges at fast on that copy): 2.108 V on MPPA9, the dummy a line, at
  -0.104 V with its gate at 2.003 V. The gate g now falls in about 1 ns for 0.7 ns and the pin dips
  to -0.035 V for -0.056 V, but each line still reaches -0.06 to -0.10 V. The detector's strobe,
  3.4 ns after clks falls, now came before hold had moved the plates, so it did not flag, and the
  period converted with the MSB step (code 512, the top switch at 2.023 V). The boot bench at fast
  on the same copy gave boot_stress 2.069 V for 2.076 V.
- Reverted: the row is not met and the change moves the order that the detector relies on.
- Analysis: what a line keeps below vss is its own segment's share of the channel charge at the
  instant the segment cuts off, which a slower edge reduces only in proportion. With vdd at 1.98 V
  and the rail PMOS gates at vdd, any line below vss exceeds the rule on its rail PMOS, and hold's
  edge adds 0.02 V to the gate. Meeting the row at fast needs the lines kept at or above vss
  through the input switch's turn-off (charge-cancelling dummies on the lines, and on the pin for
  its 0.035 to 0.056 V), or rail PMOS gates that rest below vdd while the lines float. Both belong
  to the redrawn switch and rail drivers, with boot_stress, whose cause at vdd = 1.98 V is the same.
