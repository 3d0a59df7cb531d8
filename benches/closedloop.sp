quoin-pga closedloop: differential response from the source EMF at every code
* ----------------------------------------------------------------------------
* closedloop.sp     whole circuit, small-signal gain from the EMF
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

.param cm    = 0.1
.param code0 = 0
.param code1 = 0

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

* 1 V differential EMF, half on each leg, behind the 1 kOhm source
vsrcp srcp 0 dc {cm} ac 0.5
vsrcn srcn 0 dc {cm} ac 0.5 180
rsp   srcp inp 1k
rsn   srcn inn 1k

vg0   gain0 0 {code0*vdd}
vg1   gain1 0 {code1*vdd}
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp mid 2p
cln outn mid 2p

.control
set num_threads=1

* kept in the const plot so that every sweep below can read them
setplot const
let codes0 = vector(4)*0
let codes1 = vector(4)*0
let codes0[1] = 1
let codes1[2] = 1
let codes0[3] = 1
let codes1[3] = 1
let index = 0
foreach gain 1 2 4 8
  let bit0 = codes0[index]
  let bit1 = codes1[index]
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  reset
  ac dec 50 1k 1g
  let h = v(outp) - v(outn)
  wrdata cl_g{$gain}.dat h
  destroy
  setplot const
  let index = index + 1
end
.endc
.end
