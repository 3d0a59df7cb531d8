quoin-pga thd: distortion of the whole circuit at gains 1 and 8
* ----------------------------------------------------------------------------
* thd.sp     closed-loop THD at 100 kHz from the source EMF
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

* 1 V differential output peak at every gain, 0.1 V source common mode
.param cm    = 0.1
.param vpeak = 1.0
.param gain  = 1
.param code0 = 0
.param code1 = 0
.param fsig  = 100k

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

vsrcp srcp 0 sin({cm} {vpeak/gain/2} {fsig})
vsrcn srcn 0 sin({cm} {vpeak/gain/2} {fsig} 0 0 180)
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

* harmonics near 100 dB down need tighter tolerances than the header's
.options reltol=1e-6 abstol=1e-13 vntol=1e-9

.control
set num_threads=1
set numdgt=10

* one period to settle, two recorded at 500 points a period
foreach gain 1 8
  let bit = 0
  if $gain > 1
    let bit = 1
  end
  alterparam gain  = $gain
  alterparam code0 = $&bit
  alterparam code1 = $&bit
  reset
  tran 20n 30u 0 20n
  let out = v(outp) - v(outn)
  wrdata thd_g{$gain}.dat out
  destroy
end
.endc
.end
