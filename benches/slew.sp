quoin-pga slew: large differential steps in the openloop topology
* ----------------------------------------------------------------------------
* slew.sp     the model bench's transistor step alone, for the row model_slew
* ----------------------------------------------------------------------------

* The topology of benches/openloop.sp, the core's outputs through 0 V
* sources as in the model bench (quoin/decks.py), and the model bench's
* step (quoin/model.py, step_wave): the summing-node drive goes to -0.25 V
* differential at 50 ns, to +0.25 V at 600 ns and back at 1150 ns, each
* in 1 ns, which takes the outputs from rail to rail. tests/test_post.py
* holds these sources to step_wave.
.include cells/pga_core.spice

vdd   vdd 0 {vdd}
vmid  mid 0 {vdd/2}

* gain 1, 0.2 V: the model bench's operating point
vsrcp srcp 0 0.2
vsrcn srcn 0 0.2
rsp   srcp inp 1k
rsn   srcn inn 1k

vg0 gain0 0 0
vg1 gain1 0 0
vpd pd 0 0

xbias    vdd 0 isrc1 isrc2 isnk1 isnk2 pwdn pwdnb                              pga_bias
xcore    vdd 0 corep coren outcp outcn outcp outcn cm1 cm1 isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb pga_core
xladder  0 inp inn outp outn ampp ampn en1 en2 en4 en8                         pga_ladder
xdecoder vdd 0 gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb                       pga_decoder

vsop outcp outp 0
vson outcn outn 0

lbp ampp corep 1k
lbn ampn coren 1k
cbp corep testp 1
cbn coren testn 1
vtp testp 0 pwl(0 0 5e-08 0 5.1e-08 -0.25 6e-07 -0.25 6.01e-07 0.25 1.15e-06 0.25 1.151e-06 -0.25)
vtn testn 0 pwl(0 0 5e-08 -0 5.1e-08 0.25 6e-07 0.25 6.01e-07 -0.25 1.15e-06 -0.25 1.151e-06 0.25)

rlp outp mid 10k
rln outn mid 10k
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
* as the model bench's step: at most 1 ns, which read the slew rate within
* 0.001% of 0.5 ns at tt
tran 0.2n 1.7e-06 0 1n
let out = v(outp) - v(outn)
let outp = v(outp)
let outn = v(outn)
linearize out outp outn
wrdata step.dat out outp outn
echo "steps = 1"
.endc
.end
