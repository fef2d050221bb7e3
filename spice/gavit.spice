.subckt gavit vdd vss vinp vinn vrefp vcm vrefn ibias rst_n clks speed
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done range_err

* p-side sampling switch: vinp onto the p array's bottom plates, top plate topp to vcm
xbootp vdd vss phi_s phi_top vinp vcm topp bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 gavit_boot
* n-side sampling switch: vinn onto the n array's bottom plates, top plate topn to vcm
xbootn vdd vss phi_s phi_top vinn vcm topn bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0 bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_boot
* both capacitor arrays, their rail switches and the phase generator (phi_top, then phi_s, then hold)
xdac vdd vss clks vrefp vrefn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0 bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
* comparator on the top plates (inp = topn, inn = topp, so dec = 1 when vinp - vinn is above the DAC level)
xcomp vdd vss topn topp clkc outp outn dec gavit_comp
* ready detector: NAND of the comparator outputs, window from ibias and speed, comparator clock clkr
xready vdd vss outp outn clks eoc speed ibias ready clkr gavit_ready
* input common-mode detector on the sampled top plates: passes clkr on as clkc unless range_err is high
xrange vdd vss clks topp topn vrefp vcm vrefn clkr clkc range_err gavit_range
* SAR register and sequencer clocked by ready
xlogic vdd vss ready dec clks rst_n up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 eoc
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done gavit_logic
.ends gavit
