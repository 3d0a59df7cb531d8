quoin-pga openloop: open-loop differential gain and unity-gain bandwidth
* ----------------------------------------------------------------------------
* openloop.sp     loop opened for AC at the summing nodes
* ----------------------------------------------------------------------------

.include cells/pga_core.spice

* The string closes the loop at DC through 1 kH chokes, so the operating
* point is the closed-loop one. In AC the core inputs are driven through
* 1 F from the test source and the rated load and string stay on the outputs.
.param cm    = 0.2
.param code0 = 0
.param code1 = 0

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

vsrcp srcp 0 {cm}
vsrcn srcn 0 {cm}
rsp   srcp inp 1k
rsn   srcn inn 1k

vg0 gain0 0 {code0*vdd}
vg1 gain1 0 {code1*vdd}
vpd pd 0 0

xbias    vdd 0 isrc1 isrc2 isnk1 isnk2 pwdn pwdnb                            pga_bias
xcore    vdd 0 corep coren outp outn outp outn cm1 cm1 isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb pga_core
xladder  0 inp inn outp outn ampp ampn en1 en2 en4 en8                       pga_ladder
xdecoder vdd 0 gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb                     pga_decoder

lbp ampp corep 1k
lbn ampn coren 1k
cbp corep testp 1
cbn coren testn 1
vtp testp 0 dc 0 ac 0.5
vtn testn 0 dc 0 ac -0.5

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1

* gain 1, 0.2 V: summing nodes at their highest
alterparam cm = 0.2
alterparam code0 = 0
alterparam code1 = 0
reset
ac dec 40 1 10g
let ad = v(outp) - v(outn)
wrdata ol_high.dat ad

* gain 8, 0 V: summing nodes at their lowest
alterparam cm = 0
alterparam code0 = 1
alterparam code1 = 1
reset
ac dec 40 1 10g
let ad = v(outp) - v(outn)
wrdata ol_low.dat ad
echo "ol_runs = 2"
.endc
.end
