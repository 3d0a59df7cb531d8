quoin-pga startup: supply ramps and a DC sweep from the zero state
* ----------------------------------------------------------------------------
* startup.sp     whole circuit at gain 1 with 0.2 V, three ramps and a sweep
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

.param ramp = 10n

vdd   vdd 0 pwl(0 0 {ramp} {vdd} 1 {vdd})
vmid  mid 0 {vdd/2}
vsrcp srcp 0 0.2
vsrcn srcn 0 0.2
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

* the sweep follows its own last solution, so a circuit that can rest with
* no current stays there
op
let top = 2*v(mid)
set top = "$&top"
dc vdd 0 $top 0.01
let isupply = -i(vdd)
wrdata sweep.dat isupply

foreach name 10n 1u 1m
  alterparam ramp = $name
  reset
  if $name = 1m
    tran 100n 1.04m 0 1u uic
  else
    tran 10n 40u 0 20n uic
  end
  let vocm = (v(outp) + v(outn))/2
  let bias = v(xdut.isrc1)
  let vod = v(outp) - v(outn)
  let isupply = -i(vdd)
  let kick = v(xdut.xbias.startup)
  linearize vocm bias vod isupply kick
  wrdata ramp_{$name}.dat vocm bias vod isupply kick
end
echo "ramps = 3"
.endc
.end
