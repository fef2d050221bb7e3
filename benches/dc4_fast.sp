GAVIT dc4_fast: one DC conversion, fast setting, 500 ohm source
* Row dc4_fast (locked): every corner, fast setting through 500 ohm (1 MS/s); each of the 4 locked
* inputs is one run; prints code, ideal_code, code_err_lsb and t_conv_ns. The body is
* benches/dc_conversion.inc.
.param speed=1 rs=500 tstop=0.7u
.param vid_mv=1.3
.include dc_conversion.inc
.end
