* ----------------------------------------------------------------------------
* pga_core.spice     amplifier core, drawn as one cell
* ----------------------------------------------------------------------------

.subckt pga_core vdd vss ampp ampn outp outn senp senn cm1o cm1i isrc1 isrc2 isnk1 isnk2 midp midn pwdn pwdnb

xinput  vdd vss ampp ampn midp midn cm1o cm1i isrc1 isnk1 pwdn pwdnb             pga_input
xoutput vdd vss midp midn outp outn senp senn cm1o isrc2 isnk2 pwdn pwdnb        pga_output
xcomp   vss midp midn outp outn                                                pga_comp

.ends pga_core
