pga_bias testbench
* ----------------------------------------------------------------------------
* pga_bias_tb.sp     bias operating point and start-up
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.8
.csparam vsup = {vsup}

.include cells/pga_bias.spice

* ----------------------------------------------------------------------------
* Supply and block
* ----------------------------------------------------------------------------

* The DC value serves op and dc, the PWL serves tran, which then solves its
* initial point with the supply at 0 V. The ramp is set in the control block.
Vdd     vdd   0     dc {vsup} pwl(0 0 10n {vsup})
Vmvdd   vdd   vddb  0
Vmvss   vssb  0     0

X1 vddb vssb isrc1 isrc2 isnk1 isnk2 vssb vddb pga_bias

* ----------------------------------------------------------------------------
* Core loads
* ----------------------------------------------------------------------------

Vmsrc1  isrc1 lsrc1 0
Vmsrc2  isrc2 lsrc2 0
XLsrc1  lsrc1 lsrc1 0   0   sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLsrc2  lsrc2 lsrc2 0   0   sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vmsnk1  lsnk1 isnk1 0
Vmsnk2  lsnk2 isnk2 0
XLsnk1  lsnk1 lsnk1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLsnk2  lsnk2 lsnk2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Output compliance copy
* ----------------------------------------------------------------------------

* Second instance with its outputs forced to the ends of the core node range
Vdd2    vdd2  0     {vsup}
X2 vdd2 0 fsrc1 fsrc2 fsnk1 fsnk2 0 vdd2 pga_bias
Vfsrc1  fsrc1 0     0.4
Vfsrc2  fsrc2 0     0.4
Vfsnk1  fsnk1 0     {vsup-0.9}
Vfsnk2  fsnk2 0     {vsup-0.9}

* ----------------------------------------------------------------------------
* Sheet resistance check
* ----------------------------------------------------------------------------

* Confirms that a res_high/res_low include after .lib takes effect
Vrchk   rchk  0     1
XRchk   rchk  0     0 sky130_fd_pr__res_high_po W=1.41 L=14.5

* Trapezoidal integration rings on the large mirror gate capacitance and
* puts tenths of a uA of false current in the output meters, so use gear.
.options method=gear

.control
set num_threads=1

* The BSIM4 parameter check writes bsim4v5.out to the working directory, so
* move out of the repository before the first analysis.
cd /tmp
save all @m.x1.xmu1a.msky130_fd_pr__pfet_01v8[id] @m.x1.xmu3.msky130_fd_pr__nfet_01v8[id]

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let isrc1_ua  = i(vmsrc1)*1e6
let isrc2_ua  = i(vmsrc2)*1e6
let isnk1_ua  = i(vmsnk1)*1e6
let isnk2_ua  = i(vmsnk2)*1e6
let ivdd_ua   = i(vmvdd)*1e6
let iblock_ua = (i(vmvdd) + i(vmsnk1) + i(vmsnk2))*1e6
let istart_na = abs(@m.x1.xmu1a.msky130_fd_pr__pfet_01v8[id])*1e9
let ikick_pa  = abs(@m.x1.xmu3.msky130_fd_pr__nfet_01v8[id])*1e12
let vgs_n     = v(x1.ngate)
let vsg_p     = v(vddb) - v(x1.pgate)
let stack     = vgs_n + vsg_p
let vstartup  = v(x1.startup)
let vlsrc1    = v(lsrc1)
let vlsnk1    = v(lsnk1)
let rchk_kohm = 1e-3/(-i(vrchk))

echo "isrc1_ua = $&isrc1_ua"
echo "isrc2_ua = $&isrc2_ua"
echo "isnk1_ua = $&isnk1_ua"
echo "isnk2_ua = $&isnk2_ua"
echo "ivdd_pin_ua = $&ivdd_ua"
echo "iblock_total_ua = $&iblock_ua"
echo "istartup_settled_na = $&istart_na"
echo "ikick_leak_pa = $&ikick_pa"
echo "vgs_n_v = $&vgs_n"
echo "vsg_p_v = $&vsg_p"
echo "stack_v = $&stack"
echo "vstartup_node_v = $&vstartup"
echo "vnode_isrc_load_v = $&vlsrc1"
echo "vnode_isnk_load_v = $&vlsnk1"
echo "rchk_kohm = $&rchk_kohm"

* Later plots cannot see these vectors, so keep them as variables
set isrc1_op = $&isrc1_ua
set isrc2_op = $&isrc2_ua
set isnk1_op = $&isnk1_ua
set isnk2_op = $&isnk2_ua

* Output current at the two ends of the node range
let isrc_lo_ua = i(vfsrc1)*1e6
let isnk_lo_ua = -i(vfsnk1)*1e6
set isrc_lo = $&isrc_lo_ua
set isnk_lo = $&isnk_lo_ua
let vk_hi = vsup - 0.4
alter vfsrc1 dc = 0.9
alter vfsnk1 dc = $&vk_hi
op
let isrc_hi_ua = i(vfsrc1)*1e6
let isnk_hi_ua = -i(vfsnk1)*1e6
let disrc_pct  = 100*($isrc_lo - isrc_hi_ua)/$isrc_lo
let disnk_pct  = 100*(isnk_hi_ua - $isnk_lo)/$isnk_lo
echo "isrc_at_0v4_ua = $isrc_lo"
echo "isrc_at_0v9_ua = $&isrc_hi_ua"
echo "isrc_drop_0v4_to_0v9_pct = $&disrc_pct"
echo "isnk_at_vdd_minus_0v9_ua = $isnk_lo"
echo "isnk_at_vdd_minus_0v4_ua = $&isnk_hi_ua"
echo "isnk_rise_pct = $&disnk_pct"

* ----------------------------------------------------------------------------
* Supply sweep from 0 V
* ----------------------------------------------------------------------------

let vstop = vsup
dc vdd 0 $&vstop 0.005
let n = length(v(vdd)) - 1
let ratio_src1 = i(vmsrc1)[n]*1e6/$isrc1_op
let ratio_src2 = i(vmsrc2)[n]*1e6/$isrc2_op
let ratio_snk1 = i(vmsnk1)[n]*1e6/$isnk1_op
let ratio_snk2 = i(vmsnk2)[n]*1e6/$isnk2_op
echo "dc_end_ratio_isrc1 = $&ratio_src1"
echo "dc_end_ratio_isrc2 = $&ratio_src2"
echo "dc_end_ratio_isnk1 = $&ratio_snk1"
echo "dc_end_ratio_isnk2 = $&ratio_snk2"
let th_src = 0.9e-6*$isrc1_op
let th_snk = 0.9e-6*$isnk1_op
let von_src = -1
let von_snk = -1
meas dc von_src when i(vmsrc1)=$&th_src cross=1
meas dc von_snk when i(vmsnk1)=$&th_snk cross=1
echo "dc_vdd_at_90pct_isrc1 = $&von_src"
echo "dc_vdd_at_90pct_isnk1 = $&von_snk"
wrdata /tmp/pga_bias_tb_dc.txt i(vmsrc1) i(vmsrc2) i(vmsnk1) i(vmsnk2) i(vmvss)

* ----------------------------------------------------------------------------
* Supply ramps from 0 V
* ----------------------------------------------------------------------------

foreach tramp 10n 1u 1m
  alter @vdd[pwl] = [ 0 0 $tramp $&vsup ]
  let tr   = $tramp
  let tend = tr + 40e-6
  let tmax = tr/200
  if tmax < 2e-9
    let tmax = 2e-9
  end
  if tmax > 0.5e-6
    let tmax = 0.5e-6
  end
  tran $&tmax $&tend 0 $&tmax

  let tr = $tramp
  let n  = length(time) - 1
  let v0 = v(vdd)[0]
  let e1 = abs(i(vmsrc1)/i(vmsrc1)[n] - 1)
  let e2 = abs(i(vmsrc2)/i(vmsrc2)[n] - 1)
  let e3 = abs(i(vmsnk1)/i(vmsnk1)[n] - 1)
  let e4 = abs(i(vmsnk2)/i(vmsnk2)[n] - 1)
  let emax = e1
  let emax = emax + (e2 - emax)*(e2 gt emax)
  let emax = emax + (e3 - emax)*(e3 gt emax)
  let emax = emax + (e4 - emax)*(e4 gt emax)
  let tlast = -1
  meas tran tlast when emax=0.01 cross=last
  if tlast < 0
    echo "tran_$tramp no 1 percent crossing found"
  end
  let tstart_us = (tlast - tr)*1e6
  if tstart_us < 0
    let tstart_us = 0
  end
  let end_src1 = i(vmsrc1)[n]*1e6/$isrc1_op
  let end_snk1 = i(vmsnk1)[n]*1e6/$isnk1_op
  let ist_na   = abs(@m.x1.xmu1a.msky130_fd_pr__pfet_01v8[id][n])*1e9
  echo "tran_$tramp vdd_at_t0_v = $&v0"
  echo "tran_$tramp start_time_us = $&tstart_us"
  echo "tran_$tramp end_ratio_isrc1 = $&end_src1"
  echo "tran_$tramp end_ratio_isnk1 = $&end_snk1"
  echo "tran_$tramp istartup_end_na = $&ist_na"
end
.endc

.end
