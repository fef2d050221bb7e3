GAVIT comp_noise: input-referred noise of gavit_comp, an estimate from .noise

.param vcm=0.9 lsb_mv=2.34375 rtop=2k ctop=2.7p tedge=200p t0=2n
.param vdd=1.8 ibias_ua=2.0
.param vstep={0.5*lsb_mv*1e-3/2}
.csparam vddc={vdd}
.csparam vcmc={vcm}
* .noise needs the Sparse solver (KLU breaks it)
.options sparse

vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* --- transient of the real comparator: t_int and vtrip ---
vinp inp_s 0 dc {vcm+vstep}
vinn inn_s 0 dc {vcm-vstep}
rinp inp_s inp {rtop}
rinn inn_s inn {rtop}
* estimate of one side of the DAC array (2.71 pF of cap_mim_m3_1 units plus wiring)
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}
vclk clk_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} 20n 40n)
xclkbuf clk_s 0 0 vddl vddl clkc sky130_fd_sc_hd__buf_2
xdut vdda 0 inp inn clkc outp outn dec gavit_comp
xnand outp outn 0 0 vddl vddl rdy sky130_fd_sc_hd__nand2_1
xflop 0 dec vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

* --- noise fixture: first stage held in the middle of its integration ---
* The input resistors are noiseless because their kT/C on the top plates is the DAC's share,
* budgeted apart.
vfp fp_s 0 dc {vcm} ac 1
vfn fn_s 0 dc {vcm}
rfp fp_s fp {rtop} noisy=0
rfn fn_s fn {rtop} noisy=0
cfp fp 0 {ctop}
cfn fn 0 {ctop}
* The fixture's clock is low through the transient, which times only xdut: held high, its latch
* sits at a high-gain point from which the first time step cannot start for some mismatch draws.
vfclk fclk 0 dc 0
xfix vdda 0 fp fn fclk foutp foutn fdec gavit_comp
xfnand foutp foutn 0 0 vddl vddl frdy sky130_fd_sc_hd__nand2_1
xfflop 0 fdec vddl 0 0 vddl vddl fq sky130_fd_sc_hd__dfrtp_1
vholdp holdp 0 dc {vdd*0.75}
vholdn holdn 0 dc {vdd*0.75}
* each stage-1 drain held at (vdd + vtrip)/2 through 1 mH, a DC hold that adds no noise in band
lholdp holdp xfix.dip 1m
lholdn holdn xfix.din 1m
* thermometer for the cross-check's kT (bench only, outside every signal path)
btemp tdeg 0 v=temper
rtemp tdeg 0 1meg noisy=0

.save v(clkc) v(xdut.dip) v(xdut.din) v(xdut.sp) v(xdut.sn) v(tdeg)

.control
set num_threads=1
tran 5p 7n
let vhalf = vddc/2
meas tran tclk when v(clkc)=$&vhalf rise=1
meas tran tsp when v(xdut.sp)=$&vhalf rise=1
meas tran tsn when v(xdut.sn)=$&vhalf rise=1
let tfirst = min(tsp, tsn)
meas tran vtp find v(xdut.dip) at=$&tfirst
meas tran vtn find v(xdut.din) at=$&tfirst
let t_int = tfirst - tclk
let vtrip = (vtp + vtn)/2
let vhold = (vddc + vtrip)/2
let tdegc = v(tdeg)[0]
set tint = "$&t_int"
set vhl = "$&vhold"
set tdc = "$&tdegc"
destroy all
alter vholdp dc = $vhl
alter vholdn dc = $vhl
* One side's drain current is what its hold source delivers (the precharge is off and the inverters
* draw no DC). gm comes from a differential step of +-1 mV, which leaves the tail node in place.
* Both read the same in the schematic and the extracted netlist, whose devices are renumbered.
let vup = vcmc + 1m
let vdown = vcmc - 1m
set vup = "$&vup"
set vdown = "$&vdown"
set vmid = "$&vcmc"
set vclkhigh = "$&vddc"
alter vfclk dc = $vclkhigh
save all
alter vfp dc = $vup
alter vfn dc = $vdown
op
let ipu = vholdp#branch
set ipu = "$&ipu"
destroy all
alter vfp dc = $vdown
alter vfn dc = $vup
op
let ipd = vholdp#branch
set ipd = "$&ipd"
destroy all
alter vfp dc = $vmid
alter vfn dc = $vmid
op
let id_pair = -vholdp#branch
let gm_pair = ($ipd - $ipu)/2m
set idp = "$&id_pair"
set gmp = "$&gm_pair"
* the noise analysis writes its own vectors
save all
noise v(xfix.dip, xfix.din) vfp dec 40 1e3 1e12
* the density at the comparator's own input pin: inoise is referred to vfp, behind the
* top plate's RC; the .ac gain from vfp to the pin fp moves it to the pin
ac dec 40 1e3 1e12
let f = frequency
let hin2 = mag(v(fp))^2
let s = noise1.inoise_spectrum^2 * hin2
let x = pi*f*$tint
let w = (sin(x)/x)^2
let y = s*w
let n = length(f)
let dfv = f[1,n-1] - f[0,n-2]
let ym = (y[1,n-1] + y[0,n-2])/2
let v2 = mean(ym*dfv)*length(ym)
let noise_uv_rms = 1e6*sqrt(v2)
let kt = 1.380649e-23*($tdc + 273.15)
let v2hand = 2*2*kt*(2/3)/($gmp*$tint)
let noise_hand_uv_rms = 1e6*sqrt(v2hand)
let id_pair_ua = 1e6*$idp
let gm_pair_us = 1e6*$gmp
let t_int_ns = 1e9*$tint
let vhold_mv = 1e3*$vhl
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_hand_uv_rms = $&noise_hand_uv_rms"
echo "id_pair_ua = $&id_pair_ua"
echo "gm_pair_us = $&gm_pair_us"
echo "t_int_ns = $&t_int_ns"
echo "vhold_mv = $&vhold_mv"
if id_pair_ua lt 1
  echo "error: the fixture's input pair carries no current"
  quit 1
end
* The kit's channel-noise model gives the pair about 1.7 times the power of gamma = 2/3 where the
* weight sits, and flicker noise adds below 1 MHz, so the estimate sits above the cross-check. A
* ratio outside 0.5 to 3 means a broken fixture.
let ratio = noise_uv_rms/noise_hand_uv_rms
* a nan fails both comparisons, so ok stays 0
let ok = (ratio le 3)*(ratio ge 0.5)
if ok lt 1
  echo "error: .noise estimate and 2kT*gamma/(gm*t_int) disagree (ratio outside 0.5 to 3)"
  quit 1
end
.endc
.end
