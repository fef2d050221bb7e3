.subckt gavit_logic vdd vss ready dec clks rst_n
+  up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 eoc
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
* The routed logic's clock-to-output, ready to the latest up/dn at the slow corner (2.6308 ns in the
* flow's STA, build/flow/reports/sky130hd/gavit_sar/base/6_gavit.rpt, make flow at commit ea89b20),
* rounded up.
.param logic_delay=2.7n

* boundary load of the core's input flops: ready on a clock pin, dec on a data pin
xload_ff ready dec rst_n vss vss vdd vdd q_load sky130_fd_sc_hd__dfrtp_1

* analog to digital at mid-supply, every bridge delay set because XSPICE's default is 1 ns
ain [ready dec clks rst_n] [d_ready d_dec d_clks d_rst_n] gavit_logic_in
.model gavit_logic_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* the SAR core, rtl/gavit_sar.sv behind rtl/gavit_sar_cosim.sv (make cosim)
* d_cosim's Verilator shim takes the first node of each list as the vector's most significant bit.
acore [d_rst_n d_clks d_dec d_ready]
+ [d_done d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_eoc
+  d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0] gavit_sar_core
.model gavit_sar_core d_cosim (simulation="$ROOT/build/cosim/gavit_sar.so" delay={logic_delay})

* digital to analog, into the kit buffers
aout [d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0
+     d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_eoc
+     d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done]
+ [c_up8 c_up7 c_up6 c_up5 c_up4 c_up3 c_up2 c_up1 c_up0
+  c_dn8 c_dn7 c_dn6 c_dn5 c_dn4 c_dn3 c_dn2 c_dn1 c_dn0 c_eoc
+  c_dout9 c_dout8 c_dout7 c_dout6 c_dout5 c_dout4 c_dout3 c_dout2 c_dout1 c_dout0 c_done] gavit_logic_out
.model gavit_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* output drivers (A VGND VNB VPB VPWR X)
xbu8 c_up8 vss vss vdd vdd up8 sky130_fd_sc_hd__buf_2
xbu7 c_up7 vss vss vdd vdd up7 sky130_fd_sc_hd__buf_2
xbu6 c_up6 vss vss vdd vdd up6 sky130_fd_sc_hd__buf_2
xbu5 c_up5 vss vss vdd vdd up5 sky130_fd_sc_hd__buf_2
xbu4 c_up4 vss vss vdd vdd up4 sky130_fd_sc_hd__buf_2
xbu3 c_up3 vss vss vdd vdd up3 sky130_fd_sc_hd__buf_2
xbu2 c_up2 vss vss vdd vdd up2 sky130_fd_sc_hd__buf_2
xbu1 c_up1 vss vss vdd vdd up1 sky130_fd_sc_hd__buf_2
xbu0 c_up0 vss vss vdd vdd up0 sky130_fd_sc_hd__buf_2
xbd8 c_dn8 vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbd7 c_dn7 vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbd6 c_dn6 vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbd5 c_dn5 vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbd4 c_dn4 vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbd3 c_dn3 vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbd2 c_dn2 vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbd1 c_dn1 vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbd0 c_dn0 vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2
xbeoc c_eoc vss vss vdd vdd eoc sky130_fd_sc_hd__buf_2
xbo9 c_dout9 vss vss vdd vdd dout9 sky130_fd_sc_hd__buf_1
xbo8 c_dout8 vss vss vdd vdd dout8 sky130_fd_sc_hd__buf_1
xbo7 c_dout7 vss vss vdd vdd dout7 sky130_fd_sc_hd__buf_1
xbo6 c_dout6 vss vss vdd vdd dout6 sky130_fd_sc_hd__buf_1
xbo5 c_dout5 vss vss vdd vdd dout5 sky130_fd_sc_hd__buf_1
xbo4 c_dout4 vss vss vdd vdd dout4 sky130_fd_sc_hd__buf_1
xbo3 c_dout3 vss vss vdd vdd dout3 sky130_fd_sc_hd__buf_1
xbo2 c_dout2 vss vss vdd vdd dout2 sky130_fd_sc_hd__buf_1
xbo1 c_dout1 vss vss vdd vdd dout1 sky130_fd_sc_hd__buf_1
xbo0 c_dout0 vss vss vdd vdd dout0 sky130_fd_sc_hd__buf_1
xbdone c_done vss vss vdd vdd done sky130_fd_sc_hd__buf_1
.ends gavit_logic
