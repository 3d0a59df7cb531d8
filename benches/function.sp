quoin-pga function: gain and output common mode at every code
* ----------------------------------------------------------------------------
* function.sp     whole circuit, gain on each half-wave at every code
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

* Each code holds for 20 us. The 100 kHz sine crosses zero 10 us into the
* window and peaks 2.5 us and 7.5 us later. The output's mean over the
* period around that zero is its offset, so that the closed-loop delay
* does not tilt the two half-wave gains. Amplitudes take each output to
* 0.6 V from mid-supply, except at gain 1, where the pins reach -0.3 V.
.param period = 20u
.param cm     = 0.1
.param g1 = 1  g2 = 2  g4 = 4  g8 = 8
.param a1 = 0.8  a2 = 0.6  a4 = 0.3  a8 = 0.15

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

bemf  emf 0 v = ((time < {period}) ? {a1} : (time < {2*period}) ? {a2} : (time < {3*period}) ? {a4} : {a8}) * sin(2*pi*100k*time)
bsrcp srcp 0 v = {cm} + v(emf)/2
bsrcn srcn 0 v = {cm} - v(emf)/2
rsp   srcp inp 1k
rsn   srcn inn 1k

vg0 g0 0 pwl(0 0 {period} 0 {period+1n} {vdd} {2*period} {vdd} {2*period+1n} 0 {3*period} 0 {3*period+1n} {vdd})
vg1 g1 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})
rg0 g0 gain0 100
rg1 g1 gain1 100
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
tran 10n 80u 0 20n
let vd  = v(outp) - v(outn)
let vc  = (v(outp) + v(outn))/2 - vdd/2

let worst_err = 0
let worst_cm  = 0
let index = 0
foreach code 1 2 4 8
  let t0 = index*20e-6 + 10e-6
  let ta = t0 - 5e-6
  let tb = t0 + 5e-6
  meas tran vz  avg vd         from=$&ta to=$&tb
  let ez = 0
  meas tran cz  find vc        at=$&t0
  let tp = t0 + 2.5e-6
  let tn = t0 + 7.5e-6
  meas tran vp  find vd        at=$&tp
  meas tran ep  find v(emf)    at=$&tp
  meas tran cp  find vc        at=$&tp
  meas tran vn  find vd        at=$&tn
  meas tran en  find v(emf)    at=$&tn
  meas tran cn  find vc        at=$&tn
  let gain_pos = (vp - vz)/(ep - ez)
  let gain_neg = (vn - vz)/(en - ez)
  let err_pos = 100*abs(gain_pos/$code - 1)
  let err_neg = 100*abs(gain_neg/$code - 1)
  echo "gain_g{$code}_pos = $&gain_pos"
  echo "gain_g{$code}_neg = $&gain_neg"
  let worst_err = max(worst_err, max(err_pos, err_neg))
  let cmw = max(abs(cz), max(abs(cp), abs(cn)))
  let worst_cm  = max(worst_cm, cmw)
  let index = index + 1
end
let vocm_mv = 1000*worst_cm
meas tran pin_low min v(inn) from=0 to=20u
echo "gain_err_pct = $&worst_err"
echo "vocm_err_mv = $&vocm_mv"
.endc
.end
