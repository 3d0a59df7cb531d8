quoin-pga supply: idle supply current from a transient
* ----------------------------------------------------------------------------
* supply.sp     whole circuit after a supply ramp, gain 1, idle input
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

* The supply ramps from 0 V so that the bias starts the way it does in use.
* The 10 kOhm loads return to their own mid-supply source, so their current
* is not counted.
vdd   vdd 0 pwl(0 0 1u {vdd})
vmid  mid 0 {vdd/2}
vsrcp srcp 0 0.1
vsrcn srcn 0 0.1
rsp   srcp inp 1k
rsn   srcn inn 1k
vg0   gain0 0 0
vg1   gain1 0 0
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
tran 10n 40u 0 50n uic
meas tran idd avg i(vdd) from=30u to=40u
let iq = -1000*idd
echo "iq_ma = $&iq"
.endc
.end
