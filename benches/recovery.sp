quoin-pga recovery: overdrive recovery at gain 8 with the output common mode
* ----------------------------------------------------------------------------
* recovery.sp     whole circuit at gain 8, outputs driven to the rails
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

.param cm    = 0.1
.param level = 0.05
.param drive = 0.6

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

* The EMF rests at level (0.4 V out), jumps to drive from 0.2 us to 1.2 us
* with 2 ns edges and returns. 0.6 V asks for 4.8 V at the output, so both
* outputs clip, while the pins stay inside -0.3 to 0.9 V. The pwl table ends
* at 1 s because a behavioural pwl() extrapolates past its last point.
bemf  emf 0 v = {level} + ({drive} - {level})*pwl(time, 0, 0, 0.2u, 0, 0.202u, 1, 1.2u, 1, 1.202u, 0, 1, 0)
bsrcp srcp 0 v = {cm} + v(emf)/2
bsrcn srcn 0 v = {cm} - v(emf)/2
rsp   srcp inp 1k
rsn   srcn inn 1k
vg0   gain0 0 {vdd}
vg1   gain1 0 {vdd}
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1

* positive overdrive, then negative
compose levels values 0.05 (-0.05)
compose drives values 0.6  (-0.6)
setplot const
let index = 0
foreach polarity pos neg
  let rest = levels[index]
  let peak = drives[index]
  alterparam level = $&rest
  alterparam drive = $&peak
  reset
  tran 0.5n 2.5u 0 1n
  let vd = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
  let vi = v(emf)
  let pinp = v(inp)
  let pinn = v(inn)
  linearize vd vcm vi pinp pinn
  wrdata rec_{$polarity}.dat vd vcm vi pinp pinn
  destroy
  setplot const
  let index = index + 1
end
echo "recovery_runs = 2"
.endc
.end
