GAVIT edges: a full-scale or out-of-range conversion, the next sampling phase, then an in-range conversion
* reltol stays at the block benches' 1e-4: the rail switches' gates overshoot for about 40 ps when
* the rails let go (2.9 ns after clks rises at tt), and reltol 1e-3 steps over that peak and reads it
* 20 mV low. The rows of this bench read device voltages.
.include edges.inc
.end
