// ----------------------------------------------------------------------------
// pga_amp.va     behavioural model of the quoin-pga amplifier core
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module pga_amp(inp, inn, outp, outn, vdd, vss);

inout inp, inn, outp, outn, vdd, vss;
electrical inp, inn, outp, outn, vdd, vss;
electrical foldp, foldn, midp, midn, zp, zn;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

// first stage: folded cascode, per-side current gm1 vid / 2, limit itail / 2
parameter real gm1     = 1.0e-3    from (0:inf);
parameter real r1      = 10.0e6    from (0:inf);
parameter real c1      = 0.1e-12   from [0:inf);
parameter real itail   = 60.0e-6   from (0:inf);

// pole of the fold nodes, as a time constant
parameter real tfold   = 1.0e-9    from [0:inf);

// second stage: common-source pair, current limit io2
parameter real gm2     = 2.5e-3    from (0:inf);
parameter real r2      = 20.0e3    from (0:inf);
parameter real c2      = 0.2e-12   from [0:inf);
parameter real io2     = 0.25e-3   from (0:inf);

// Miller branch, nulling resistor, cross-coupled negative-Miller pair
parameter real cc      = 2.1e-12   from [0:inf);
parameter real rz      = 0.8e3     from (0:inf);
parameter real cnm     = 0.21e-12  from [0:inf);

// input capacitance of each summing-node input to vss
parameter real cin     = 0.0       from [0:inf);

// output common mode; a negative vcm means half the supply, sensed
parameter real vcm     = -1.0;
parameter real gcm     = 0.1       from (0:inf);

// swing limits as headroom from each rail, soft clamps of width vknee
parameter real vhead   = 0.15;
parameter real vfoot   = 0.15;
parameter real vmidmax = 1.0       from (0:inf);
parameter real vknee   = 0.01      from (0:inf);
parameter real gclamp  = 0.1       from (0:inf);

// input-referred differential noise: white density (V^2/Hz), flicker
// corner and exponent
parameter real svw     = 1.0e-16   from [0:inf);
parameter real fcorner = 1.0e4     from [0:inf);
parameter real af      = 1.0       from (0:2];

// ----------------------------------------------------------------------------
// Smooth ramp, zero below 0 and x above
// ----------------------------------------------------------------------------

analog function real softplus;
    input x;
    real x;
    begin
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    end
endfunction

real vid, i1, i2p, i2n, vmidp, vmidn, vop, von, vcmout, vocm, vtop, vbottom;
real snoise;

analog begin

    // ------------------------------------------------------------------------
    // Reference levels
    // ------------------------------------------------------------------------

    vtop    = V(vdd, vss) - vhead;
    vbottom = vfoot;
    if (vcm < 0.0)
        vcmout = 0.5 * V(vdd, vss);
    else
        vcmout = vcm;

    // ------------------------------------------------------------------------
    // Input capacitance
    // ------------------------------------------------------------------------

    I(inp, vss) <+ cin * ddt(V(inp, vss));
    I(inn, vss) <+ cin * ddt(V(inn, vss));

    // ------------------------------------------------------------------------
    // First stage
    // ------------------------------------------------------------------------

    // A rising vid pulls midp down and midn up; tanh limits each side to
    // itail / 2, which sets the slew rate.
    vid = V(inp, inn);
    i1  = 0.5 * itail * tanh(gm1 * vid / itail);

    // The fold nodes carry the pair's current to the mid nodes through one
    // pole; their voltage is that current times 1 kOhm.
    I(foldp, vss) <+ -i1 + (V(foldp, vss) + tfold * ddt(V(foldp, vss))) / 1.0e3;
    I(foldn, vss) <+  i1 + (V(foldn, vss) + tfold * ddt(V(foldn, vss))) / 1.0e3;

    vmidp = V(midp, vss);
    vmidn = V(midn, vss);

    I(midp, vss) <+  V(foldp, vss) / 1.0e3 + vmidp / r1 + c1 * ddt(vmidp);
    I(midn, vss) <+  V(foldn, vss) / 1.0e3 + vmidn / r1 + c1 * ddt(vmidn);

    // mid nodes stay within +-vmidmax of vss, as the real ones stay within the rails
    I(midp, vss) <+ gclamp * vknee * (softplus((vmidp - vmidmax) / vknee)
                                    - softplus((-vmidp - vmidmax) / vknee));
    I(midn, vss) <+ gclamp * vknee * (softplus((vmidn - vmidmax) / vknee)
                                    - softplus((-vmidn - vmidmax) / vknee));

    // input-referred noise, as two equal uncorrelated currents at the fold nodes
    snoise = 0.5 * gm1 * gm1 * svw;
    I(foldp, vss) <+ white_noise(snoise, "white");
    I(foldn, vss) <+ white_noise(snoise, "white");
    I(foldp, vss) <+ flicker_noise(snoise * pow(fcorner, af), af, "flicker");
    I(foldn, vss) <+ flicker_noise(snoise * pow(fcorner, af), af, "flicker");

    // ------------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------------

    // a rising midp pulls outp down
    i2p = io2 * tanh(gm2 * vmidp / io2);
    i2n = io2 * tanh(gm2 * vmidn / io2);

    vop = V(outp, vss);
    von = V(outn, vss);

    I(outp, vss) <+ i2p + (vop - vcmout) / r2 + c2 * ddt(vop);
    I(outn, vss) <+ i2n + (von - vcmout) / r2 + c2 * ddt(von);

    // ------------------------------------------------------------------------
    // Output common mode
    // ------------------------------------------------------------------------

    // equal currents on both outputs, so the differential path is untouched
    vocm = 0.5 * (vop + von);
    I(outp, vss) <+ gcm * (vocm - vcmout);
    I(outn, vss) <+ gcm * (vocm - vcmout);

    // ------------------------------------------------------------------------
    // Output swing
    // ------------------------------------------------------------------------

    I(outp, vss) <+ gclamp * vknee * (softplus((vop - vtop) / vknee)
                                    - softplus((vbottom - vop) / vknee));
    I(outn, vss) <+ gclamp * vknee * (softplus((von - vtop) / vknee)
                                    - softplus((vbottom - von) / vknee));

    // ------------------------------------------------------------------------
    // Compensation
    // ------------------------------------------------------------------------

    // Miller capacitor with its nulling resistor, each side
    I(midp, zp)   <+ cc * ddt(V(midp, zp));
    I(zp, outp)   <+ V(zp, outp) / rz;
    I(midn, zn)   <+ cc * ddt(V(midn, zn));
    I(zn, outn)   <+ V(zn, outn) / rz;

    // negative-Miller pair, cross-coupled
    I(midp, outn) <+ cnm * ddt(V(midp, outn));
    I(midn, outp) <+ cnm * ddt(V(midn, outp));

end

endmodule
