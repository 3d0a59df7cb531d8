quoin-pga settling: 0.4 V differential output steps at gain 4, five places
* ----------------------------------------------------------------------------
* settling.sp     whole circuit, steps sized from the measured gain
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

.param cm    = 0.1
.param level = 0
.param step  = 0

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

* Every step has a 1 ns edge at 0.2 us, after an operating point at its
* start level. The pwl table ends at 1 s because a behavioural pwl()
* extrapolates past its last point.
bemf  emf 0 v = {level} + {step}*(pwl(time, 0, 0, 0.2u, 0, 0.201u, 1, 1, 1))
bsrcp srcp 0 v = {cm} + v(emf)/2
bsrcn srcn 0 v = {cm} - v(emf)/2
rsp   srcp inp 1k
rsn   srcn inn 1k
vg0   gain0 0 0
vg1   gain1 0 {vdd}
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Gain from two operating points
* ----------------------------------------------------------------------------

alterparam level = -0.05
reset
op
let vlow = v(outp) - v(outn)
set low = "$&vlow"
alterparam level = 0.05
reset
op
let vhigh = v(outp) - v(outn)
let measured = (vhigh - $low)/0.1
echo "gain_measured = $&measured"

* kept in the const plot so that every transient below can read them
setplot const
let gain = op2.measured

* ----------------------------------------------------------------------------
* Steps, differential output start and end levels
* ----------------------------------------------------------------------------

* up_c, down_c   -0.2 V and +0.2 V
* up_h, down_h   +0.8 V and +1.2 V
* up_l, down_l   -1.2 V and -0.8 V
* up_t           +0.9 V to +1.3 V
* negative values are in parentheses, or compose reads "1.2 -1.2" as 0
compose starts values (-0.2)  0.2  0.8  1.2 (-1.2) (-0.8)  0.9
compose ends   values   0.2 (-0.2) 1.2  0.8 (-0.8) (-1.2)  1.3

let index = 0
foreach place up_c down_c up_h down_h up_l down_l up_t
  let from = starts[index]/gain
  let size = (ends[index] - starts[index])/gain
  set from = "$&from"
  set size = "$&size"
  alterparam level = $from
  alterparam step = $size
  reset
  tran 0.5n 2u 0 1n
  let vd = v(outp) - v(outn)
  let vi = v(emf)
  linearize vd vi
  wrdata step_{$place}.dat vd vi
  destroy
  setplot const
  let index = index + 1
end
.endc
.end
