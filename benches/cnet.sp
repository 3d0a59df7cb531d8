quoin-pga cnet: net capacitance at each first-stage output
* ----------------------------------------------------------------------------
* cnet.sp     Im(Y)/w at midp and midn, differential drive, 1 kHz to 100 MHz
* ----------------------------------------------------------------------------

.include cells/pga_core.spice

* midp and midn are pins of the core, so the same deck runs on the drawn
* core. The string closes the loop at DC through chokes and the core inputs
* are held in AC, so the admittance is that of the two stages and the
* compensation.
.param cm = 0.1

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}
vsrcp srcp 0 {cm}
vsrcn srcn 0 {cm}
rsp   srcp inp 1k
rsn   srcn inn 1k
vg0   gain0 0 0
vg1   gain1 0 0
vpd   pd 0 0

xbias    vdd 0 isrc1 isrc2 isnk1 isnk2 pwdn pwdnb                                  pga_bias
xcore    vdd 0 corep coren outp outn outp outn cm1 cm1 isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb pga_core
xladder  0 inp inn outp outn ampp ampn en1 en2 en4 en8                             pga_ladder
xdecoder vdd 0 gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb                           pga_decoder

lbp ampp corep 1k
lbn ampn coren 1k
cbp corep 0 1
cbn coren 0 1

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

* 1 A differential test current into the first-stage outputs
itp 0 midp dc 0 ac 1
itn midn 0 dc 0 ac 1

.control
set num_threads=1
ac dec 40 1k 100meg
let cp = imag(1/v(midp))/(2*pi*frequency)
let cn = imag(-1/v(midn))/(2*pi*frequency)
let lowest_p = vecmin(cp)*1e15
let lowest_n = vecmin(cn)*1e15
echo "c1_net_ff = $&lowest_p"
echo "c1_net_ff = $&lowest_n"
.endc
.end
