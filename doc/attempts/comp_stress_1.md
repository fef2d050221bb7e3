# comp_stress, attempt 1

Row comp_stress of signoff/gavit_comp.toml (worst |Vgs|, |Vgd|, |Vds| of every comparator device over
two decisions at +1.1 V and -1.1 V, at most 1.98 V). Bench comp_stress, extracted layout.

- Before (the comparator of commit d33fc86): 2.236 V at fast and 2.031 V at tt on M7, whose gate is
  dip; 1.874 V at slow on M10. As clkc rises, the precharge and reset PMOS (M4, M5, M16 to M19)
  leave their channel and overlap charge on nodes that then float, and on the conducting side the
  input pair's channel, forming as the tail pulls tl down, draws its charge from dip: dip rose
  0.26 V above vdd for about 0.3 ns at fast, and wn stayed 0.19 V above vdd for the whole window.
- Change: an inverter on clkc makes clkcb, and PMOS dummies with source and drain on the guarded
  node, driven by clkcb, cancel that charge on dip and din (3 um each) and on outp, outn, wp and wn
  (1 um each). The tail became 1.6/0.64 um to keep the decision time at slow (2.727 ns against
  3 ns) and the clkc load within the ready detector's current row.
- After (signoff run of gavit_comp.toml at commit 7495ae6): 1.906 V at tt (M6), 1.809 V at slow
  (M6), 2.056 V at fast (M11), missed at fast.
- Analysis: what is left at fast is the step of each inverter output past its rail at an input
  edge when vdd is 1.98 V, through the driving devices' gate-drain capacitance: sp and sn reach
  2.055 V as dip rises at reset, clkcb 2.05 V, outp and outn about 2.04 V, and clkc from its
  driver (a kit buf_2 in the bench, an inverter in the ready detector) 2.000 V on the tail's gate.
  At vdd = 1.98 V the rule leaves no margin for any such step, the same cause that boot_stress
  records. Slower edges on these nodes would cost decision and reset time, which this attempt did
  not trade.
