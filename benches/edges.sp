GAVIT edges: a full-scale or out-of-range conversion, the next sampling phase, then an in-range conversion
* The rows of this bench read device voltages. The rail switches' gates overshoot for about 40 ps
* when the rails let go (2.9 ns after clks rises at tt): reltol 1e-3 steps over that peak and reads
* it 20 mV low, 5e-4 reads every device voltage within 3 mV of 1e-4 with 40 % fewer iterations.
.option reltol=5e-4
.include edges.inc
.end
