pga_ladder testbench
* ----------------------------------------------------------------------------
* pga_ladder_tb.sp     PGA feedback strings and switches, gain codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd    = 1.8
.option temp  = 27
.csparam vdd  = {vdd}

.include cells/pga_ladder.spice

.param vicm   = 0.1
.param vocm   = {vdd/2}
.param rsrc   = 1k
.param csum   = 0.65p
.param cload  = 2p
.param rload  = 10k
.param aol    = 1e6

* ----------------------------------------------------------------------------
* Common sources
* ----------------------------------------------------------------------------

Vss    vss  0    0
Vocm   ocm  0    {vocm}
Vicm   icm  0    {vicm}
Ven1   en1  0    {vdd}
Ven2   en2  0    0
Ven4   en4  0    0
Ven8   en8  0    0

* ----------------------------------------------------------------------------
* Closed loop, DC gain from the source EMF
* ----------------------------------------------------------------------------

Vdp    emfp  icm  0.005
Vdn    emfn  icm  -0.005
Rsp    emfp  inp1  {rsrc}
Rsn    emfn  inn1  {rsrc}

* ideal fully differential amplifier, output common mode at vdd/2
Eop    op1   ocm   ampp1 ampn1 {aol/2}
Eon    on1   ocm   ampn1 ampp1 {aol/2}
Vsop   op1   outp1 0
Vson   on1   outn1 0
Vsip   outp1 outp1x 0
Visn   outn1 outn1x 0
Clp    outp1 ocm   {cload}
Cln    outn1 ocm   {cload}
Rlp    outp1 ocm   {rload}
Rln    outn1 ocm   {rload}
Csp1   ampp1 vss   {csum}
Csn1   ampn1 vss   {csum}

X1 vss inp1 inn1 outp1x outn1x ampp1 ampn1 en1 en2 en4 en8 pga_ladder

* ----------------------------------------------------------------------------
* Open loop, outputs driven, feedback factor and pole
* ----------------------------------------------------------------------------

Rsp2   icm   inp2  {rsrc}
Rsn2   icm   inn2  {rsrc}
Vop2   outp2 ocm   dc 0 ac 0.5
Von2   outn2 ocm   dc 0 ac -0.5
Csp2   ampp2 vss   {csum}
Csn2   ampn2 vss   {csum}

X2 vss inp2 inn2 outp2 outn2 ampp2 ampn2 en1 en2 en4 en8 pga_ladder

* ----------------------------------------------------------------------------
* Open loop, sources driven, input path and pole
* ----------------------------------------------------------------------------

Vip3   emfp3 icm   dc 0 ac 0.5
Vin3   emfn3 icm   dc 0 ac -0.5
Rsp3   emfp3 inp3  {rsrc}
Rsn3   emfn3 inn3  {rsrc}
Vop3   outp3 ocm   0
Von3   outn3 ocm   0
Csp3   ampp3 vss   {csum}
Csn3   ampn3 vss   {csum}

X3 vss inp3 inn3 outp3 outn3 ampp3 ampn3 en1 en2 en4 en8 pga_ladder

* ----------------------------------------------------------------------------
* Off leakage, inp pin held at -0.3 V at gain 1
* ----------------------------------------------------------------------------

* The pins are forced to the input range ends (-0.3 V and 0.5 V). This gives
* -0.8 V at the outputs at gain 1, inside the swing, so the gain 1 row is valid.
Vip4   inp4  0     -0.3
Vin4   inn4  0     0.5
Eop4   outp4 ocm   ampp4 ampn4 {aol/2}
Eon4   outn4 ocm   ampn4 ampp4 {aol/2}
Csp4   ampp4 vss   {csum}
Csn4   ampn4 vss   {csum}

X4 vss inp4 inn4 outp4 outn4 ampp4 ampn4 en1 en2 en4 en8 pga_ladder

* ----------------------------------------------------------------------------
* Summing node capacitance and on resistance, ampp held at 0.6 V
* ----------------------------------------------------------------------------

Vip5   inp5  icm   0
Vin5   inn5  icm   0
Vop5   outp5 ocm   0
Von5   outn5 ocm   0
Vap5   ampp5 0     dc 0.6 ac 1
Van5   ampn5 0     0.6

X5 vss inp5 inn5 outp5 outn5 ampp5 ampn5 en1 en2 en4 en8 pga_ladder

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set noaskquit

foreach code 1 2 4 8
  alter @ven1[dc] = 0
  alter @ven2[dc] = 0
  alter @ven4[dc] = 0
  alter @ven8[dc] = 0
  alter @ven{$code}[dc] = vdd

  * gain from +-10 mV differential EMF
  alter @vdp[dc] = 0.005
  alter @vdn[dc] = -0.005
  op
  let vodp = v(outp1) - v(outn1)
  let vsump = (v(ampp1) + v(ampn1)) / 2
  let istrp = i(vsip)
  let istrn = i(visn)
  let rstr = (v(inp1) - v(outn1x)) / (v(emfp) - v(inp1)) * 1k
  let gdst = @m.x1.xmt{$code}p.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gdss = @m.x1.xms{$code}p.msky130_fd_pr__nfet_01v8_lvt[gds]
  let ron = 1 / gdst + 1 / gdss
  set vodp = "$&vodp"
  set vsum = "$&vsump"
  set istrp = "$&istrp"
  set istrn = "$&istrn"
  set rstr = "$&rstr"
  set ron = "$&ron"
  let ron_top = 1 / @m.x5.xmt{$code}p.msky130_fd_pr__nfet_01v8_lvt[gds] + 1 / @m.x5.xms{$code}p.msky130_fd_pr__nfet_01v8_lvt[gds]
  set ron_top = "$&ron_top"

  * leakage rows, valid at gain 1 only
  let leak_sum = @m.x4.xms8p.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x4.xms4p.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x4.xms2p.msky130_fd_pr__nfet_01v8_lvt[id]
  let leak_s8 = @m.x4.xms8p.msky130_fd_pr__nfet_01v8_lvt[id]
  let leak_t8 = @m.x4.xmt8p.msky130_fd_pr__nfet_01v8_lvt[id]
  let vtap8 = v(x4.t8p)
  let vmid8 = v(x4.m8p)
  let vsum4 = v(ampp4)
  set leak_sum = "$&leak_sum"
  set leak_s8 = "$&leak_s8"
  set leak_t8 = "$&leak_t8"
  set vtap8 = "$&vtap8"
  set vmid8 = "$&vmid8"
  set vsum4 = "$&vsum4"

  alter @vdp[dc] = -0.005
  alter @vdn[dc] = 0.005
  op
  let vodm = v(outp1) - v(outn1)
  let gain = ($vodp - vodm) / 0.02
  let gain_err = (gain / $code - 1) * 100
  let vsum = ($vsum + (v(ampp1) + v(ampn1)) / 2) / 2
  echo "code $code"
  print gain gain_err
  echo "vsum_v = $vsum"
  echo "istr_outp_a = $istrp"
  echo "istr_outn_a = $istrn"
  echo "rstring_ohm = $rstr"
  echo "ron_ohm = $ron"
  echo "ron_top_ohm = $ron_top"
  if $code = 1
    echo "vtap8_leak_v = $vtap8"
    echo "vmid8_leak_v = $vmid8"
    echo "vsum_leak_v = $vsum4"
    echo "leak_sum_a = $leak_sum"
    echo "leak_sw8_sum_a = $leak_s8"
    echo "leak_sw8_tap_a = $leak_t8"
  end

  * feedback factor, input path and summing node poles
  ac dec 40 1 100g
  let fb = v(ampn2) - v(ampp2)
  let fin = v(ampp3) - v(ampn3)
  let beta = mag(fb[0])
  let beta_nom = 1 / (1 + $code)
  let fb_lim = db(beta) - 3
  let fin_lim = db(mag(fin[0])) - 3
  let csum_p = real(imag(-i(vap5)[240]) / (2 * pi * frequency[240]))
  let fcap = real(frequency[240])
  print beta beta_nom csum_p fcap
  let fb_db = db(fb)
  let fin_db = db(fin)
  meas ac f3_fb when fb_db = fb_lim
  meas ac f3_in when fin_db = fin_lim
  destroy all
end
quit
.endc

.end
