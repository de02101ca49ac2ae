// =============================================================================
// vco.va    behavioural oscillator, VIC and ring
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module vco(lfp, lfn, outp, outn, vdd, vss);
    inout lfp, lfn, outp, outn, vdd, vss;
    electrical lfp, lfn, outp, outn, vdd, vss;
    electrical control, x, y, turns;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    parameter real f0      = 4.6425e9 from (0:inf);   // Hz at vd = 0
    parameter real kvco    = 2.15e9;                  // Hz/V of V(lfp) - V(lfn)
    parameter real vd_min  = -0.25;                   // V, VIC clips below
    parameter real vd_max  = 0.25;                    // V, VIC clips above
    parameter real pole_hz = 100e6 from (0:inf);      // replica-bias pole
    parameter real vhigh   = 0.7;                     // V, CML high level
    parameter real swing   = 0.25 from (0:inf);       // V, single-ended
    parameter real rout    = 100 from (0:inf);        // Ohm, each output
    parameter real tstart  = 3e-12 from (0:inf);      // s, start pulse decay
    parameter integer ndiv = 0 from [0:inf);          // divider ratio; 0 leaves the step alone
    parameter real tfine   = 0.2e-12 from (0:inf);    // s, step at a divided edge

    real vd, tau, w, w_amp, g_start, r2, angle, cycles, phase, ahead, remaining;

    // The state is scaled by cn, so the integrator conductance (cn times w)
    // stays near 30 mS and the matrix keeps the scale of the rest of the loop.
    real cn;

    analog begin
        cn    = 1e-12;
        tau   = 1.0 / (`M_TWO_PI * pole_hz);
        w_amp = 0.05 * `M_TWO_PI * f0;

        // VIC clip and replica pole
        vd = min(max(V(lfp, lfn), vd_min), vd_max);
        I(control) <+ V(control) - vd;
        I(control) <+ ddt(tau * V(control));

        // Quadrature oscillator
        w  = `M_TWO_PI * (f0 + kvco * V(control));
        r2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ cn * ddt(V(x)) + cn * w * V(y) - cn * w_amp * (1.0 - r2) * V(x);
        I(y) <+ cn * ddt(V(y)) - cn * w * V(x) - cn * w_amp * (1.0 - r2) * V(y);

        // Start at x = 1, y = 0. The operating point is the unstable centre of
        // the oscillator, so a pull that fades within a few ps sets a known
        // phase at t = 0 instead of waiting for noise that the simulator lacks.
        g_start = 1e3 * `M_TWO_PI * f0 * exp(-$abstime / tstart);
        I(x) <+ cn * g_start * (V(x) - 1.0);
        I(y) <+ cn * g_start * V(y);

        // Divided edges off the time grid
        // The divider is clocked where x rises through 0, at a phase of 3/2 pi
        // plus whole turns, and its edges are every ndiv turns from the first.
        // An edge can only be seen at a time point, so the step is cut as an
        // edge nears. turns integrates the rotation of (x, y) and is rounded
        // against atan2, so it follows the trapezoidal rotation exactly.
        I(turns) <+ ddt(V(turns)) - (V(x) * ddt(V(y)) - V(y) * ddt(V(x))) / (`M_TWO_PI * max(r2, 1e-3));
        if (ndiv > 0) begin
            angle     = atan2(V(y), V(x));
            cycles    = floor(V(turns) - angle / `M_TWO_PI + 0.5);
            phase     = `M_TWO_PI * cycles + angle - 1.5 * `M_PI;
            ahead     = phase / (`M_TWO_PI * ndiv);
            remaining = (1.0 - (ahead - floor(ahead))) * `M_TWO_PI * ndiv / w;
            if (remaining < 40 * tfine)
                $bound_step(max(tfine, 0.5 * remaining));
        end

        // CML outputs
        I(outp, vss) <+ (V(outp, vss) - vhigh + 0.5 * swing * (1.0 - V(x))) / rout;
        I(outn, vss) <+ (V(outn, vss) - vhigh + 0.5 * swing * (1.0 + V(x))) / rout;
    end
endmodule
