quoin-pga settling: 0.4 V differential output step at gain 4
* ----------------------------------------------------------------------------
* settling.sp     whole circuit, source step sized from the measured gain
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga.spice

.param cm    = 0.1
.param level = 0
.param step  = 0.1

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

* the step has 1 ns edges and starts at 1 us
bemf  emf 0 v = {level} + {step}*(pwl(time, 0, -0.5, 1u, -0.5, 1.001u, 0.5, 1, 0.5))
bsrcp srcp 0 v = {cm} + v(emf)/2
bsrcn srcn 0 v = {cm} - v(emf)/2
rsp   srcp inp 1k
rsn   srcn inn 1k
vg0   gain0 0 0
vg1   gain1 0 {vdd}

xdut vdd 0 inp inn outp outn gain0 gain1 pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1

* measured gain from two operating points
alterparam step = 0
alterparam level = -0.05
reset
op
let vlow = v(outp) - v(outn)
set low = "$&vlow"
alterparam level = 0.05
reset
op
let vhigh = v(outp) - v(outn)
let gain = (vhigh - $low)/0.1
let srcstep = 0.4/gain
let srcstep_mv = 1000*srcstep
echo "gain_measured = $&gain"
echo "source_step_mv = $&srcstep_mv"
set size = "$&srcstep"

alterparam level = 0
alterparam step = $size
reset
tran 0.5n 2u 0 1n
let vd = v(outp) - v(outn)
let vi = v(emf)
linearize vd vi
wrdata step.dat vd vi
.endc
.end
