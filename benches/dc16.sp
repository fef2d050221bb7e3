GAVIT dc16: one DC conversion, fast setting, 500 ohm source
.param speed=1 rs=500 tstop=0.7u
.param vid_mv=76.67
.include dc_conversion.inc
.end
