quoin-pga stability: differential loop at gain 1 by Tian's method
* ----------------------------------------------------------------------------
* stability.sp     differential Tian probe at the outputs, gain 1
* ----------------------------------------------------------------------------

.include cells/pga_core.spice
.include benches/loop_wrapper.spice

.control
set num_threads=1
op

* voltage injection
alter @vdmp[acmag] = 1
alter @vdmn[acmag] = 1
ac dec 40 0.01 10g
let fwdv = (v(yop) - v(yon))/2
wrdata dm_g1_v.dat fwdv

* current injection
alter @vdmp[acmag] = 0
alter @vdmn[acmag] = 0
alter @idmp[acmag] = 1
alter @idmn[acmag] = 1
ac dec 40 0.01 10g
let fwdi = -(i(vdmp) + i(vdmn))/2
wrdata dm_g1_i.dat fwdi
echo "probe_runs = 2"
.endc
.end
