GAVIT dc16: one DC conversion, fast setting, 500 ohm source
* Row dc16_tt (locked): transistors at typical, fast setting (500 ohm, 1 MS/s); each of the 16
* locked inputs (vid_mv) is one run; prints code, ideal_code, code_err_lsb and t_conv_ns (period
* start to the last ready edge). The body is benches/dc_conversion.inc.
.param speed=1 rs=500 tstop=0.7u
.param vid_mv=76.67
.include dc_conversion.inc
.end
