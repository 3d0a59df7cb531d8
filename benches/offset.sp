quoin-pga offset: input offset at every code
* ----------------------------------------------------------------------------
* offset.sp     whole circuit, inputs at 0.1 V through 1 kOhm
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

* The offset is the output offset divided by the gain measured at that
* code, so it is referred to the source EMF. Gain 1 has the largest noise
* gain and is the figure that the row holds.
.param code0 = 0
.param code1 = 0
.param diff  = 0

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}
vsrcp srcp 0 {0.1 + diff/2}
vsrcn srcn 0 {0.1 - diff/2}
rsp   srcp inp 1k
rsn   srcn inn 1k
vg0   gain0 0 {code0*vdd}
vg1   gain1 0 {code1*vdd}
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
foreach code 1 2 4 8
  if $code = 1
    alterparam code0 = 0
    alterparam code1 = 0
  end
  if $code = 2
    alterparam code0 = 1
    alterparam code1 = 0
  end
  if $code = 4
    alterparam code0 = 0
    alterparam code1 = 1
  end
  if $code = 8
    alterparam code0 = 1
    alterparam code1 = 1
  end
  alterparam diff = 0
  reset
  op
  let rest = v(outp) - v(outn)
  set zero = "$&rest"
  alterparam diff = 0.01
  reset
  op
  let gain = (v(outp) - v(outn) - $zero)/0.01
  let vos = 1000*$zero/gain
  if $code = 1
    echo "vos_mv = $&vos"
  else
    echo "vos_g{$code}_mv = $&vos"
  end
end
.endc
.end
