quoin-pga decoder: enable overlap at every code change
* ----------------------------------------------------------------------------
* decoder.sp     enable overlap through the ladder's switch gates
* ----------------------------------------------------------------------------

* The gate netlist drives the ladder's switch gates. The code walks through
* every ordered change, 0 1 2 3 0 2 1 3 1 0 3 2 0, one each 20 ns, both bits
* with 1 ns edges through 100 Ohm. pd is high from 90 ns to 210 ns, so that
* changes 5 to 10 are made in power-down.
.param step    = 20n
.param edge    = 1n

vdd  vdd 0 {vdd}

* gain1 gain0 per step: 00 01 10 11 00 10 01 11 01 00 11 10 00
vg0 g0 0 pwl(0 0
+ {1*step} 0 {1*step+edge} {vdd}
+ {2*step} {vdd} {2*step+edge} 0
+ {3*step} 0 {3*step+edge} {vdd}
+ {4*step} {vdd} {4*step+edge} 0
+ {6*step} 0 {6*step+edge} {vdd}
+ {9*step} {vdd} {9*step+edge} 0
+ {10*step} 0 {10*step+edge} {vdd}
+ {11*step} {vdd} {11*step+edge} 0)
vg1 g1 0 pwl(0 0
+ {2*step} 0 {2*step+edge} {vdd}
+ {4*step} {vdd} {4*step+edge} 0
+ {5*step} 0 {5*step+edge} {vdd}
+ {6*step} {vdd} {6*step+edge} 0
+ {7*step} 0 {7*step+edge} {vdd}
+ {8*step} {vdd} {8*step+edge} 0
+ {10*step} 0 {10*step+edge} {vdd}
+ {12*step} {vdd} {12*step+edge} 0)
vpd p0 0 pwl(0 0 {4.5*step} 0 {4.5*step+edge} {vdd} {10.5*step} {vdd} {10.5*step+edge} 0)
rg0 g0 gain0 100
rg1 g1 gain1 100
rpd p0 pd 100

xdecoder vdd 0 gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb pga_decoder

* power-down lines at their full budget of gates
cpwdn  pwdn  0 0.5p
cpwdnb pwdnb 0 0.5p

.csparam supply = {vdd}

* Ladder at its closed-loop levels: inputs at the 0.1 V common mode,
* outputs at mid-supply, summing nodes at 0.3 V, between the levels at
* gain 8 (0.19 V) and gain 1 (0.5 V).
vinp  inp  0 0.1
vinn  inn  0 0.1
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vampp ampp 0 0.3
vampn ampn 0 0.3
xladder 0 inp inn outp outn ampp ampn en1 en2 en4 en8 pga_ladder

.control
set num_threads=1
save en1 en2 en4 en8 pwdn pwdnb
* Steps of at most 20 ps against 10 ps moved the dead times and the edges
* by under 2 ps at tt, and took half the time.
tran 1p 260n 0 20p

* Two enables overlap while both are above 0.4 V, about the lvt switch's
* threshold with its source at vss, where an off pair's midpoint sits.
linearize en1 en2 en4 en8 pwdn pwdnb
let vsw = 0.4
let above = (v(en1) gt vsw) + (v(en2) gt vsw) + (v(en4) gt vsw) + (v(en8) gt vsw)
let overlap = above gt 1
let dead = above lt 1
let selected = (v(en2) gt vsw) + 2*(v(en4) gt vsw) + 3*(v(en8) gt vsw)
compose codes values 0 1 2 3 0 2 1 3 1 0 3 2 0

* time with two enables on, and with none, after each change, which must
* end with the code's own enable alone on
let worst_overlap = 0
let shortest_dead = 1
let longest_dead = 0
let failed = 0
foreach change 1 2 3 4 5 6 7 8 9 10 11 12
  let start = $change*20e-9
  let stop = start + 19e-9
  let overlap_time = -1
  let dead_time = -1
  let settled = -1
  let code = -1
  meas tran overlap_time integ overlap from=$&start to=$&stop
  meas tran dead_time integ dead from=$&start to=$&stop
  meas tran settled find above at=$&stop
  meas tran code find selected at=$&stop
  if overlap_time lt 0 or dead_time lt 0 or settled ne 1 or code ne codes[$change]
    let failed = failed + 1
  end
  let worst_overlap = max(worst_overlap, overlap_time)
  let shortest_dead = min(shortest_dead, dead_time)
  let longest_dead = max(longest_dead, dead_time)
end

* 10 to 90 % edges of the power-down lines, both ways
let low = 0.1*supply
let high = 0.9*supply
let pwdn_rise = -1
let pwdn_fall = -1
let pwdnb_rise = -1
let pwdnb_fall = -1
meas tran pwdn_rise trig v(pwdn) val=$&low rise=1 targ v(pwdn) val=$&high rise=1
meas tran pwdn_fall trig v(pwdn) val=$&high fall=1 targ v(pwdn) val=$&low fall=1
meas tran pwdnb_rise trig v(pwdnb) val=$&low rise=1 targ v(pwdnb) val=$&high rise=1
meas tran pwdnb_fall trig v(pwdnb) val=$&high fall=1 targ v(pwdnb) val=$&low fall=1
if pwdn_rise le 0 or pwdn_fall le 0 or pwdnb_rise le 0 or pwdnb_fall le 0
  let failed = failed + 1
end

* a failed measure or a wrong code prints no figure
if failed eq 0
  let overlap_ns = 1e9*worst_overlap
  let dead_min_ns = 1e9*shortest_dead
  let dead_max_ns = 1e9*longest_dead
  echo "overlap_ns = $&overlap_ns"
  echo "dead_min_ns = $&dead_min_ns"
  echo "dead_max_ns = $&dead_max_ns"
  let pwdn_edge_ns = 1e9*max(max(pwdn_rise, pwdn_fall), max(pwdnb_rise, pwdnb_fall))
  echo "pwdn_edge_ns = $&pwdn_edge_ns"
end
.endc
.end
