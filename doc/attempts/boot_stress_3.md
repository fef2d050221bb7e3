# boot_stress, attempt 3

Row boot_stress, boot bench at the fast corner, vin 1.98 V, schematic.

- Before: 2.109 V (M3 of the input booster).
- Change: 40 fF MIM (4 x 4 um) on each booster's pg (to cbb) and pgt (to cbbt), and on phis2 and
  phits2, to dilute the gate-drain charge of each edge. t_gate went from 1.07 to 1.32 ns at fast.
  The same capacitors to vss gave 2.084 V.
- After: 2.076 V. What is left is within 0.1 V of the limit, each a node pushed past a rail by an
  edge: pg pulled to -0.10 V as cbb falls at turn-off (M5), the n-side b8 lines at -0.08 V from the
  input switch's turn-off charge with the 0 V over-range input, the top booster's capacitor at
  turn-off (MT4), and the kit buffers' own outputs phi_top and phi_s at 2.045 V.
- Analysis: at the fast corner vdd is 1.98 V, equal to the limit, so a device between a node at
  one rail and a node at the other has no margin, and every node held at a rail leaves it for a
  moment when a neighbouring edge couples into it. Each capacitor that slows or damps one node
  moves the worst pair to the next one. The row stays unmet with its best figure.
- At the other corners (signoff run of gavit.toml at commit b4d29fa): slow 1.892 V, tt 2.008 V in
  the top booster's group. tt gave 1.967 V before attempts 2 and 3; that rise is not analysed yet.

## The rise at tt

tt gave 1.967 V before attempts 2 and 3 and gives 2.008 V after them, at vin 1.5 V and 1.98 V alike.
Boot bench at tt, vin 1.98 V, schematic: the sign-off deck of commit d33fc86 with one printed
figure per device, run outside sign-off, once as it is and once with gavit_boot and gavit_dac as
they were after attempt 1 (commit 13da5c9):

| | after attempt 1 | now |
|---|---|---|
| worst device | a b8 line driver's series devices at hold's edge, 1.966 V | MT4 and MT1 of the n-side top booster, 2.008 V |
| top booster at phi_top's fall, worst \|gt - cbtt\| | 1.816 V | 2.008 V |
| phits2 below 0.15 V, after phi_top falls | 0.12 ns | 0.47 ns |
| pgt above 1.4 V (MT3 off) | 0.17 ns | 0.65 ns |
| gt below 0.2 V (discharged through MT2 from phitb) | 0.49 ns | 0.64 ns |
| mt1g above 0.9 V (the capacitor's bottom plate grounded) | 1.25 ns | 1.53 ns |

Attempt 3 loaded phits2 and pgt with 40 fF each. At turn-off, phitb discharges the gate gt through
MT2 at once, but the same phase reaches MT3 only through phits2 and MT5, now 0.5 ns later. After
attempt 1, MT3 opened with the gate still at 2.05 V; now it opens only when the gate has fallen to
0.16 V, so it has pulled the booster capacitor down with the gate and leaves its top plate cbtt at
2.11 V and its bottom plate cbbt floating at 0.59 V, because MT8 is off once gt is low and MT1
closes only when mt1g rises another 0.9 ns later. With gt at 0 V, MT4 (drain cbtt, gate gt) then
sees 2.008 V from gate to drain until MT1 grounds cbbt. After attempt 1 the order was right: MT3
opened before gt fell, MT4 clamped cbtt to vdd as gt fell, and the top booster stayed at 1.82 V.

The fix is an order, not a size: MT3 must open before MT2 discharges the gate, for example by
driving MT2 from the delayed phase (phits2's complement) or by taking the 40 fF off phits2 and
damping the pg kick that it was added for in another way. It belongs to the redrawn switch with its
fourth attempt; this row stays pending until then.
