GAVIT dc4_slow: one DC conversion, slow setting, 5 kohm source
* Row dc4_slow (locked): every corner, slow setting through 5 kohm (250 kS/s); each of the 4 locked
* inputs is one run; prints code, ideal_code, code_err_lsb and t_conv_ns (the conversion time,
* budget 2 us from the period start). The body is benches/dc_conversion.inc.
.param speed=0 rs=5k tstop=1.5u
.param vid_mv=333.3
.include dc_conversion.inc
.end
