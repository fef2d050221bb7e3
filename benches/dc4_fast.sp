GAVIT dc4_fast: one DC conversion, fast setting, 500 ohm source
.param speed=1 rs=500 tstop=0.7u
.param vid_mv=1.3
.include dc_conversion.inc
.end
