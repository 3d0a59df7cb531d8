* ----------------------------------------------------------------------------
* pga.spice     quoin-pga top level
* ----------------------------------------------------------------------------

.subckt pga vdd vss inp inn outp outn gain0 gain1 pd

xbias    vdd vss isrc1 isrc2 isnk1 isnk2 pwdn pwdnb                                          pga_bias
xcore    vdd vss ampp ampn outp outn outp outn cm1 cm1 isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb  pga_core
xladder  vss inp inn outp outn ampp ampn en1 en2 en4 en8                                     pga_ladder
xdecoder vdd vss gain0 gain1 pd en1 en2 en4 en8 pwdn pwdnb                                   pga_decoder

.ends pga
