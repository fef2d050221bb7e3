GAVIT dc4_slow: one DC conversion, slow setting, 5 kohm source
.param speed=0 rs=5k tstop=2.1u
.param vid_mv=333.3
.include dc_conversion.inc
.end
