quoin-pga psrr: supply to differential output at 100 kHz
* ----------------------------------------------------------------------------
* psrr.sp     whole circuit at gain 1, referred to the input
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

vdd   vdd 0 dc {vdd} ac 1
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
ac lin 1 100k 100k
let vd = mag(v(outp) - v(outn))
let psrr = -20*log10(vd)
echo "psrr_db = $&psrr"
.endc
.end
