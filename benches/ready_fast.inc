* FAST SETTING (1 MS/s)
* Ammeters on the detector's supply and bias pin; clks high from the period start until t_samp.
Vmf vdd vddf 0
Iibf vdd ibf0 {ibias_ua*1u}
Vibf ibf0 ibf 0
Vclkf clksrc_f 0 pulse({vdd} 0 {t_samp} {t_edge} {t_edge} {1u-t_samp-t_edge} 4u)
Rclkf clksrc_f clksi_f 100
Xclkf clksi_f 0 0 vdd vdd clks_f sky130_fd_sc_hd__clkbuf_2
Vspf spsrc_f 0 {vdd}
Rspf spsrc_f spi_f 100
Xspf spi_f 0 0 vdd vdd speed_f sky130_fd_sc_hd__buf_2
Xf vddf 0 outp_f outn_f clks_f eoc_f speed_f ibf ready_f clkc_f gavit_ready

* comparator, its input swapped at every reset so that outp and outn decide in turn
Xcf vdd 0 inp_f inn_f clkc_f outp_f outn_f dec_f gavit_comp
Xcdnf clkc_f 0 0 vdd vdd cdn_f sky130_fd_sc_hd__inv_1
Xself cdn_f seln_f rstb_f 0 0 vdd vdd sel_f seln_f sky130_fd_sc_hd__dfrbp_1
Rinp_f vcm inp_f 1k
Rinp_sel_f seln_f inp_f 100k
Rinn_f vcm inn_f 1k
Rinn_sel_f sel_f inn_f 100k

* logic stand-in: clock pin, decision flop and a ripple counter that raises eoc at the tenth ready
Xrstf clks_f 0 0 vdd vdd rstb_f sky130_fd_sc_hd__inv_1
Xrbf ready_f 0 0 vdd vdd rck_f sky130_fd_sc_hd__clkbuf_1
Xregf rck_f dec_f rstb_f 0 0 vdd vdd bit_f sky130_fd_sc_hd__dfrtp_1
Xc0f rck_f q0n_f rstb_f 0 0 vdd vdd q0_f q0n_f sky130_fd_sc_hd__dfrbp_1
Xc1f q0n_f q1n_f rstb_f 0 0 vdd vdd q1_f q1n_f sky130_fd_sc_hd__dfrbp_1
Xc2f q1n_f q2n_f rstb_f 0 0 vdd vdd q2_f q2n_f sky130_fd_sc_hd__dfrbp_1
Xc3f q2n_f q3n_f rstb_f 0 0 vdd vdd q3_f q3n_f sky130_fd_sc_hd__dfrbp_1
Xeaf q3_f q1_f 0 0 vdd vdd eo_f sky130_fd_sc_hd__and2_1
Xebf eo_f 0 0 vdd vdd eoc_f sky130_fd_sc_hd__buf_2
