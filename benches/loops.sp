quoin-pga loops: Tian margins at gains 2, 4, 8 and of both common-mode loops
* ----------------------------------------------------------------------------
* loops.sp     differential and common-mode Tian probes at every code
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include benches/loop_wrapper.spice

.control
set num_threads=1
* 0 leaves out the differential probes; the nmc bench, which retunes Cc
* against the common-mode margin, sets it so
set probe_dm = 1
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

  if $gain > 1 and $probe_dm = 1
    alter @vdmp[acmag] = 1
    alter @vdmn[acmag] = 1
    ac dec 40 0.01 10g
    let fwdv = (v(yop) - v(yon))/2
    wrdata dm_g{$gain}_v.dat fwdv
    alter @vdmp[acmag] = 0
    alter @vdmn[acmag] = 0
    alter @idmp[acmag] = 1
    alter @idmn[acmag] = 1
    ac dec 40 0.01 10g
    let fwdi = -(i(vdmp) + i(vdmn))/2
    wrdata dm_g{$gain}_i.dat fwdi
    alter @idmp[acmag] = 0
    alter @idmn[acmag] = 0
  end

  alter @vcmp[acmag] = 1
  alter @vcmn[acmag] = 1
  ac dec 40 0.01 10g
  let fwdv = (v(senp) + v(senn))/2
  wrdata cmfb2_g{$gain}_v.dat fwdv
  alter @vcmp[acmag] = 0
  alter @vcmn[acmag] = 0
  alter @icmp[acmag] = 1
  alter @icmn[acmag] = 1
  ac dec 40 0.01 10g
  let fwdi = -(i(vcmp) + i(vcmn))/2
  wrdata cmfb2_g{$gain}_i.dat fwdi
  alter @icmp[acmag] = 0
  alter @icmn[acmag] = 0

  alter @vcm1[acmag] = 1
  ac dec 40 0.01 10g
  let fwdv = v(cm1i)
  wrdata cmfb1_g{$gain}_v.dat fwdv
  alter @vcm1[acmag] = 0
  alter @icm1[acmag] = 1
  ac dec 40 0.01 10g
  let fwdi = -i(vcm1)
  wrdata cmfb1_g{$gain}_i.dat fwdi
  alter @icm1[acmag] = 0

  let index = index + 1
end
if $probe_dm = 1
  echo "probe_runs = 22"
else
  echo "probe_runs = 16"
end
.endc
.end
