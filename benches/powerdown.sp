quoin-pga powerdown: current by terminal in power-down, and the wake-up
* ----------------------------------------------------------------------------
* powerdown.sp     whole circuit, 100 us in power-down, then woken
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include cells/pga_routed.spice

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

* pd rises at 1 us and falls at 102 us, 1 ns edges. The currents are read
* 100 us after it rises, as means over the 5 us before, because a single
* time point carries the solver's charge error on the large gates (tenths
* of a uA). The EMF takes the differential output to 0.8 V in both cases:
* gain 1 with 0.2 V common mode and gain 8 with 0 V.
.param pd_rise = 1u
.param pd_fall = 102u
.param cm    = 0.2
.param emf   = 0.8
.param code0 = 0
.param code1 = 0

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

vsrcp srcp 0 {cm + emf/2}
vsrcn srcn 0 {cm - emf/2}
rsp   srcp inp 1k
rsn   srcn inn 1k

vg0   gain0 0 {code0*vdd}
vg1   gain1 0 {code1*vdd}
vpdin pdin 0 pwl(0 0 {pd_rise} 0 {pd_rise+1n} {vdd} {pd_fall} {vdd} {pd_fall+1n} 0)
rpd   pdin pd 100

xdut vdd 0 inp inn outp outn gain0 gain1 pd pga

* each leg through its own 0 V source, which reads the current into its output
vlp   mid lp 0
vln   mid ln 0
rlp   lp outp 10k
rln   ln outn 10k
clp   outp 0 2p
cln   outn 0 2p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Both cases: currents 100 us into power-down, then the wake-up record
* ----------------------------------------------------------------------------

* The wake-up times come from wake_gGAIN.dat in quoin/post.py. Currents are
* positive into the IP: into vdd, into each input pin from its source, and
* into each output from its load's mid-supply source.
foreach gain 1 8
  if $gain = 1
    alterparam code0 = 0
    alterparam code1 = 0
    alterparam cm = 0.2
    alterparam emf = 0.8
  else
    alterparam code0 = 1
    alterparam code1 = 1
    alterparam cm = 0
    alterparam emf = 0.1
  end
  reset
  * steps of at most 50 ns: the quiet 100 us in power-down need no finer
  * grid, and the solver shortens the steps at each pd edge; against 10 ns
  * the wake-up times move by 3 ns at most and the currents by 0.1% at tt
  tran 1n 110u 0 50n

  meas tran idd   avg i(vdd)   from=96u to=101u
  meas tran iinp  avg i(vsrcp) from=96u to=101u
  meas tran iinn  avg i(vsrcn) from=96u to=101u
  meas tran ioutp avg i(vlp)   from=96u to=101u
  meas tran ioutn avg i(vln)   from=96u to=101u
  meas tran voutp avg v(outp)  from=96u to=101u
  meas tran voutn avg v(outn)  from=96u to=101u
  let idd_ua   = -idd*1e6
  let iinp_ua  = -iinp*1e6
  let iinn_ua  = -iinn*1e6
  let ioutp_ua = ioutp*1e6
  let ioutn_ua = ioutn*1e6
  echo "idd_pd_ua = $&idd_ua"
  echo "idd_pd_g{$gain}_ua = $&idd_ua"
  echo "iinp_pd_g{$gain}_ua = $&iinp_ua"
  echo "iinn_pd_g{$gain}_ua = $&iinn_ua"
  echo "ioutp_pd_g{$gain}_ua = $&ioutp_ua"
  echo "ioutn_pd_g{$gain}_ua = $&ioutn_ua"
  echo "voutp_pd_g{$gain}_v = $&voutp"
  echo "voutn_pd_g{$gain}_v = $&voutn"

  let vd   = v(outp) - v(outn)
  let vc   = (v(outp) + v(outn))/2
  let pdv  = v(pd)
  let kick = v(xdut.xbias.startup)
  wrdata wake_g{$gain}.dat vd vc pdv kick
  destroy
end
.endc
.end
