# boot_stress, attempt 1

Row boot_stress (worst |Vgs|, |Vgd|, |Vds| of any 1.8 V device over a period, at most 1.98 V).
Boot bench at the fast corner, vin 1.5 and 1.98 V, schematic.

- Before: 2.44 V. The phase generator's delay inverters were L = 1 stages loaded only by the next
  L = 1 gate, so phis2's edge drove phib3 to -0.46 V through the channel capacitance.
- Change: L = 0.15 stages, each loaded by a 4 x 4 um MIM capacitor (about 40 fF). Timing and
  t_gate as before.
- After: 2.155 V at fast (1.97 V at tt). The worst pairs moved to a b8 line driver's series NMOS at
  hold's edge, an n-side rail PMOS with the line at the 0 V over-range input, and M3/M7 as phi_s
  rises.
