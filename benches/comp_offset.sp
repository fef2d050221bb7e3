GAVIT comp_offset: input-referred offset of gavit_comp, one mismatch sample

.param vcm=0.9 rtop=2k ctop=2.7p tedge=200p t0=2n
.param vdd=1.8 ibias_ua=2.0
* the same values for .control: search range, decisions, gain step, transient length
.csparam vddc={vdd} vcmc={vcm} vrange=20e-3 nbis=14 dvg=4e-3 tstop=7e-9

vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* differential input, changed between decisions by alter so that the run's mismatch draw is never
* made again
vinp inp_s 0 dc {vcm}
vinn inn_s 0 dc {vcm}
rinp inp_s inp {rtop}
rinn inn_s inn {rtop}
* estimate of one side of the DAC array (2.71 pF of cap_mim_m3_1 units plus wiring)
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}

* clkc rises once, at t0, through the ready detector's kind of driver
vclk clk_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} 20n 40n)
xclkbuf clk_s 0 0 vddl vddl clkc sky130_fd_sc_hd__buf_2

xdut vdda 0 inp inn clkc outp outn dec gavit_comp

xnand outp outn 0 0 vddl vddl rdy sky130_fd_sc_hd__nand2_1
xflop 0 dec vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

.save v(outp) v(outn) v(xdut.dip) v(xdut.din) v(xdut.sp) v(xdut.sn)

.control
set num_threads=1
* Steps of at most 20 ps: without a limit ngspice takes the 5 ps print step as its largest step.
* Over eight mismatch samples the offsets stay within 7.3 uV of 5 ps steps, at a third of the CPU.
set lo = "$&vrange"
set hi = "$&vrange"
set vh = "$&vddc"
set vcmv = "$&vcmc"
set tst = "$&tstop"
set nb = "$&nbis"
set dg = "$&dvg"

* the two ends of the range: +vrange must decide positive, -vrange negative
let vid = $hi
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
meas tran op_hi find v(outp) at=$tst
meas tran on_hi find v(outn) at=$tst
if op_hi ge on_hi
  echo "error: no positive decision at +vrange"
  quit 1
end
let vid = -$lo
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
meas tran op_lo find v(outp) at=$tst
meas tran on_lo find v(outn) at=$tst
if op_lo le on_lo
  echo "error: no negative decision at -vrange"
  quit 1
end
set lo = "-$lo"
destroy all

* bisection: lo decides negative, hi positive
set kk = 0
while $kk lt $nb
  let vid = ($lo + $hi)/2
  let vp = $vcmv + vid/2
  let vn = $vcmv - vid/2
  set mid = "$&vid"
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 5p $tst 0 20p
  meas tran opk find v(outp) at=$tst
  meas tran onk find v(outn) at=$tst
  if opk lt onk
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
  let kn = $kk + 1
  set kk = "$&kn"
end
let offset_mv = 1e3*($lo + $hi)/2
set off = "$&offset_mv"

* the run keeps its draw: the ends of the bracket still decide apart (no device is named, so the
* check holds on the extracted netlist)
let vid = $lo
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
meas tran op_lo find v(outp) at=$tst
meas tran on_lo find v(outn) at=$tst
if op_lo lt on_lo
  echo "error: the mismatch draw changed during the search (lower end now decides positive)"
  quit 1
end
destroy all
let vid = $hi
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
meas tran op_hi find v(outp) at=$tst
meas tran on_hi find v(outn) at=$tst
if op_hi ge on_hi
  echo "error: the mismatch draw changed during the search (upper end now decides negative)"
  quit 1
end
destroy all

* R7 term: inverter switching points at the offset, stage-1 gain from offset +-dvg
let vid = $off*1e-3
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
let vhalf = $vh/2
meas tran tsp when v(xdut.sp)=$&vhalf rise=1
meas tran tsn when v(xdut.sn)=$&vhalf rise=1
meas tran vmp find v(xdut.dip) at=$&tsp
meas tran vmn find v(xdut.din) at=$&tsn
let vm_avg = (vmp + vmn)/2
set vma = "$&vm_avg"
let vm_diff = vmn - vmp
set vmd = "$&vm_diff"
destroy all
let vid = $off*1e-3 + $dg
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
let dcm = (v(xdut.dip) + v(xdut.din))/2
let ddf = v(xdut.din) - v(xdut.dip)
meas tran tgp when dcm=$vma fall=1
meas tran dfp find ddf at=$&tgp
set dfpv = "$&dfp"
destroy all
let vid = $off*1e-3 - $dg
let vp = $vcmv + vid/2
let vn = $vcmv - vid/2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 5p $tst 0 20p
let dcm = (v(xdut.dip) + v(xdut.din))/2
let ddf = v(xdut.din) - v(xdut.dip)
meas tran tgn when dcm=$vma fall=1
meas tran dfn find ddf at=$&tgn
let a1_vv = ($dfpv - dfn)/(2*$dg)
let inv_term_mv = 1e3*$vmd/a1_vv
let vm_avg_mv = 1e3*$vma
let offset_mv = $off
echo "offset_mv = $&offset_mv"
echo "inv_term_mv = $&inv_term_mv"
echo "a1_vv = $&a1_vv"
echo "vm_avg_mv = $&vm_avg_mv"
.endc
.end
