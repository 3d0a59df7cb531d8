quoin-pga gainchange: gain code changed under a running signal
* ----------------------------------------------------------------------------
* gainchange.sp     whole circuit, twelve ordered changes of code
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

.param cm    = 0.1
.param emf   = 0.15
.param old0  = 0
.param old1  = 0
.param new0  = 0
.param new1  = 0
.param edge  = 0.2u
.param rise  = 1n

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

* 0.15 V from the EMF gives 0.15 to 1.2 V at the output, inside the swing
* at every gain, so that every change is a step of at least 0.15 V.
vsrcp srcp 0 {cm + emf/2}
vsrcn srcn 0 {cm - emf/2}
rsp   srcp inp 1k
rsn   srcn inn 1k

* Each code bit holds the old code through the operating point and moves
* to the new one at edge with a 1 ns edge.
vg0   g0 0 pwl(0 {old0*vdd} {edge} {old0*vdd} {edge + rise} {new0*vdd})
vg1   g1 0 pwl(0 {old1*vdd} {edge} {old1*vdd} {edge + rise} {new1*vdd})
rg0   g0 gain0 100
rg1   g1 gain1 100
vpd   pd 0 0

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Changes, named by gain, with the code bits before and after
* ----------------------------------------------------------------------------

* gain1 gain0 = 00 01 10 11 for gains 1 2 4 8
compose olds0 values 0 0 0 1 1 1 0 0 0 1 1 1
compose olds1 values 0 0 0 0 0 0 1 1 1 1 1 1
compose news0 values 1 0 1 0 0 1 0 1 1 0 1 0
compose news1 values 0 1 1 0 1 1 0 0 1 0 0 1

setplot const
let index = 0
foreach change 1to2 1to4 1to8 2to1 2to4 2to8 4to1 4to2 4to8 8to1 8to2 8to4
  let bit = olds0[index]
  alterparam old0 = $&bit
  let bit = olds1[index]
  alterparam old1 = $&bit
  let bit = news0[index]
  alterparam new0 = $&bit
  let bit = news1[index]
  alterparam new1 = $&bit
  reset
  * 1.3 us after the change: the slowest change settles within 0.61 us,
  * and the final value comes from the record's last fifth, more than
  * ten of the ladder's slowest time constants (94 ns) later. Steps of
  * 1 ns moved band exits by 23 ns at tt. With 0.5 ns the changes read
  * within 6 ns of a 3 us record at tt and up to 10 ns shorter at ss_hot,
  * where the worst reads 608.0 ns against 609.3 ns.
  tran 0.2n 1.5u 0 0.5n
  let vd = v(outp) - v(outn)
  let pin0 = v(gain0)
  let pin1 = v(gain1)
  linearize vd pin0 pin1
  wrdata gc_{$change}.dat vd pin0 pin1
  destroy
  setplot const
  let index = index + 1
end
echo "gainchange_runs = 12"
.endc
.end
