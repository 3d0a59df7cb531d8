pga_decoder testbench: code walk, one-hot levels, settling and static current
* ----------------------------------------------------------------------------
* pga_decoder_tb.sp     gain decoder walk through all codes
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/pga_decoder.spice

.param supply = 1.8
.temp 27
.options reltol=1e-4

* supply
Vsupply vdd 0 dc {supply}

* gain code from the microcontroller, 100 Ohm and 1 ns edges
* codes 00, 01, 10, 11, 00 for 50 ns each
Vgain0 gain0_src 0 dc 0 pwl(0 0  50n 0  51n {supply}  100n {supply}  101n 0
+                          150n 0  151n {supply}  200n {supply}  201n 0)
Vgain1 gain1_src 0 dc 0 pwl(0 0  100n 0  101n {supply}  200n {supply}  201n 0)
Rgain0 gain0_src gain0 100
Rgain1 gain1_src gain1 100

* device under test
Xdut vdd 0 gain0 gain1 en1 en2 en4 en8 pga_decoder

* switch gates, two nfet_01v8_lvt per enable
Cload1 en1 0 20f
Cload2 en2 0 20f
Cload4 en4 0 20f
Cload8 en8 0 20f

.control
set num_threads=1

* transient walk
tran 10p 250n
let vsup = v(vdd)[0]
let vhigh = 0.9*vsup
let vlow = 0.1*vsup
let vmid = 0.5*vsup
set supply_text = "$&vsup"
echo "supply_v = $&vsup"

* one-hot levels near the end of each code
let errors = 0
let sample_times = vector(5)
let sample_times[0] = 45n
let sample_times[1] = 95n
let sample_times[2] = 145n
let sample_times[3] = 195n
let sample_times[4] = 245n
let selected = vector(5)
let selected[0] = 0
let selected[1] = 1
let selected[2] = 2
let selected[3] = 3
let selected[4] = 0
let levels = vector(4)
foreach step 0 1 2 3 4
  let sample_time = sample_times[$step]
  let pick = selected[$step]
  let level1 = -1
  let level2 = -1
  let level4 = -1
  let level8 = -1
  meas tran level1 find v(en1) at=$&sample_time
  meas tran level2 find v(en2) at=$&sample_time
  meas tran level4 find v(en4) at=$&sample_time
  meas tran level8 find v(en8) at=$&sample_time
  let levels[0] = level1
  let levels[1] = level2
  let levels[2] = level4
  let levels[3] = level8
  if vecmin(levels) lt 0
    let errors = errors + 1
  end
  let high_level = levels[$&pick]
  let levels[$&pick] = 0
  let low_level = vecmax(levels)
  if high_level lt vhigh
    let errors = errors + 1
  end
  if low_level gt vlow
    let errors = errors + 1
  end
  echo "high_v_step$step = $&high_level"
  echo "low_max_v_step$step = $&low_level"
end

* settling, input at half supply to output within 10 % of its rail
* a failed measurement leaves the sentinel, which counts as an error
let settle_worst = 0
let settle_count = 0
foreach edge 1 2 3 4 5 6 7 8
  let delay = -1
  if $edge eq 1
    meas tran delay trig v(gain0) val=$&vmid rise=1 td=40n targ v(en1) val=$&vlow fall=1 td=40n
  end
  if $edge eq 2
    meas tran delay trig v(gain0) val=$&vmid rise=1 td=40n targ v(en2) val=$&vhigh rise=1 td=40n
  end
  if $edge eq 3
    meas tran delay trig v(gain1) val=$&vmid rise=1 td=90n targ v(en2) val=$&vlow fall=1 td=90n
  end
  if $edge eq 4
    meas tran delay trig v(gain1) val=$&vmid rise=1 td=90n targ v(en4) val=$&vhigh rise=1 td=90n
  end
  if $edge eq 5
    meas tran delay trig v(gain0) val=$&vmid rise=1 td=140n targ v(en4) val=$&vlow fall=1 td=140n
  end
  if $edge eq 6
    meas tran delay trig v(gain0) val=$&vmid rise=1 td=140n targ v(en8) val=$&vhigh rise=1 td=140n
  end
  if $edge eq 7
    meas tran delay trig v(gain1) val=$&vmid fall=1 td=190n targ v(en8) val=$&vlow fall=1 td=190n
  end
  if $edge eq 8
    meas tran delay trig v(gain1) val=$&vmid fall=1 td=190n targ v(en1) val=$&vhigh rise=1 td=190n
  end
  if delay lt 0
    let errors = errors + 1
  else
    let settle_count = settle_count + 1
    if delay gt settle_worst
      let settle_worst = delay
    end
  end
end
echo "settle_edges = $&settle_count"
let settle_worst_ns = settle_worst*1e9
echo "settle_worst_ns = $&settle_worst_ns"

* glitch on enables that stay low while both bits change
meas tran glitch_a max v(en1) from=99n to=110n
meas tran glitch_b max v(en8) from=99n to=110n
meas tran glitch_c max v(en2) from=199n to=210n
meas tran glitch_d max v(en4) from=199n to=210n
let glitch_peak = max(max(glitch_a, glitch_b), max(glitch_c, glitch_d))
echo "glitch_peak_v = $&glitch_peak"
echo "check_errors = $&errors"

* static supply current per code
foreach code 00 01 10 11
  if $code eq 00
    alter vgain0 dc = 0
    alter vgain1 dc = 0
  end
  if $code eq 01
    alter vgain0 dc = $supply_text
    alter vgain1 dc = 0
  end
  if $code eq 10
    alter vgain0 dc = 0
    alter vgain1 dc = $supply_text
  end
  if $code eq 11
    alter vgain0 dc = $supply_text
    alter vgain1 dc = $supply_text
  end
  op
  let supply_current = -i(vsupply)
  echo "idd_a_code$code = $&supply_current"
end
.endc
.end
