* ----------------------------------------------------------------------------
* loop_wrapper.spice     whole circuit from its leaves, with Tian probes
* ----------------------------------------------------------------------------

* Every probe is a 0 V source in series and a 0 A source at the driving
* node, so the circuit is closed at DC and each loop opens only in AC.
* Differential probe: xop, xon (core side) to yop, yon (string and load).
* CMFB2 probe: xop, xon to the sense pins senp, senn.
* CMFB1 probe: cm1o (diode side) to cm1i (the controlled gates).

.param cm   = 0.1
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

xbias    vdd 0 isrc1 isrc2 isnk1 isnk2                                     pga_bias
xcore    vdd 0 ampp ampn xop xon senp senn cm1o cm1i isrc1 isrc2 isnk1 isnk2 midp midn pga_core
xladder  0 inp inn yop yon ampp ampn en1 en2 en4 en8                       pga_ladder
xdecoder vdd 0 gain0 gain1 en1 en2 en4 en8                                 pga_decoder

rlp yop mid 10k
rln yon mid 10k
clp yop 0 2p
cln yon 0 2p

* differential
vdmp yop xop dc 0 ac 0
vdmn xon yon dc 0 ac 0
idmp 0 xop dc 0 ac 0
idmn xon 0 dc 0 ac 0

* output common mode
vcmp senp xop dc 0 ac 0
vcmn senn xon dc 0 ac 0
icmp 0 xop dc 0 ac 0
icmn 0 xon dc 0 ac 0

* first-stage common mode
vcm1 cm1i cm1o dc 0 ac 0
icm1 0 cm1o dc 0 ac 0
