quoin-pga swing: output gaps to the rails at gain 8, overdriven
* ----------------------------------------------------------------------------
* swing.sp     whole circuit at gain 8, pins held within -0.3 to 0.9 V
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

* 0.7 V differential at 0 V common mode asks for 5.6 V at the output, so both
* outputs clip hard, and the low pin sits near -0.3 V, the end of its range,
* where the string draws the most current from the high output.
.param drive = 0.7

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}
vsrcp srcp 0 {drive/2}
vsrcn srcn 0 {-drive/2}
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

* each polarity prints its own gaps; every printed value is judged
op
let top = 1000*(vdd - v(outp))
let bottom = 1000*v(outn)
let pin_low = v(inn)
let pin_high = v(inp)
echo "pin_low_v = $&pin_low"
echo "pin_high_v = $&pin_high"
echo "top_gap_mv = $&top"
echo "bottom_gap_mv = $&bottom"

alterparam drive = -0.7
reset
op
let top = 1000*(vdd - v(outn))
let bottom = 1000*v(outp)
echo "top_gap_mv = $&top"
echo "bottom_gap_mv = $&bottom"
.endc
.end
