# edge_cm_low_stress, attempt 1

Row edge_cm_low_stress, edges bench, both pins at 0 V, at slow and fast (worst |Vgs|, |Vgd|, |Vds|
of every 1.8 V device on a plate line or a top plate over the run, at most 1.98 V). The comparator
and the ready detector extracted, the other cells from their schematics; `signoff sim` of the edges
bench at each corner.

- Before (commit d97bef6): 2.060 V at slow on the p-side top switch MT, gate to drain, 53 ns after
  the sampling edge. Both pins at 0 V leave both top plates at 1.77 V (vcm + 0.9 V x k), and the b8
  step after the MSB decision lifts one to 2.06 V over MT's grounded gate. The same step puts
  2.026 V from gate to source on the comparator's M2. At fast: 2.132 V on the rail PMOS MPPA0 of
  b0, gate to drain, 1.7 ns after the sampling edge.
- Change: a new leaf gavit_range (cells/gen_range.py) between the ready detector and the
  comparator. A strobed latch, evaluated from 3.4 ns after clks falls to the next clks rise,
  compares a stack of two minimum devices on topp and topn with a stack of two on vrefp. When both
  plates are above about 1.5 V it holds the comparator's clkc low for the rest of the period and
  raises the new output range_err, so no decision is made, the DAC never steps and the period ends
  without a code, as a stall does. A first run of the change (working tree on d97bef6, not
  committed) gave 2.145 V at slow on the b8 rail PMOS at the next clks rise: with no bit set, clr
  was already high, so the rails let go 1.7 ns after phi_top while the top plates were still
  falling from 1.77 V to vcm behind the top booster's gate, and each half b line was kicked to
  -0.52 V. The phase generator in gavit_dac now holds the rails at least 4.3 ns after phi_top
  (phi_top delayed 1.7 ns AND delayed 4.3 ns, so the falling edge at the sampling instant keeps
  its timing).
- After (commit e01f6ad): 1.859 V at slow, met (MT gate to drain as hold sets the plates at
  1.86 V, and the detector's input devices 1.858 V gate to source), range_err high in that period
  and low in the next, no code, and the next conversion right (error 0). At fast 2.133 V on the same
  rail PMOS MPPA0, unchanged. With the second latch of commit 09812be (edge_cm_high_stress,
  attempt 1) the figures are the same: 1.859 V at slow and 2.132 V at fast.
- Analysis at fast: the input switch's turn-off charge pulls the input pin to -0.056 V (through
  500 ohm and 0.5 pF) and each line sampled at 0 V below it, to -0.075 V on b3 to b8 and -0.127 V
  on b0, whose segment is long for its one-unit line. The lines float until hold connects them
  0.7 ns later, and as hold rises it kicks the rail PMOS gates pg, held at vdd, to 2.006 V. With
  vdd at 1.98 V every line below vss is a violation on its rail PMOS, so the detector, which acts
  only after hold, cannot reach it. Every rail PMOS of the p and n sides lies between 2.06 and
  2.13 V at that instant.
