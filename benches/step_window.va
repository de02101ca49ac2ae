// =============================================================================
// step_window.va    time-step windows at the loop decks' edges
// =============================================================================
//
// A bench instrument with no effect on any node: it holds the simulator's
// largest step to hwin in windows around every rising and falling edge of the
// bench's reference and after two events of the deck (the pump's turn-on and
// the counter's release), and leaves the deck's own largest step elsewhere.
//
// Why: the kit's FinFET model has no voltage limiting, and ngspice starts a
// time point's Newton iteration of a compiled Verilog-A device from the last
// iterate. A Newton step that overshoots at the detector's edge latch (its
// regeneration is faster than a 4 ps step at ff) diverges to NaN, and every
// retry at a smaller step starts from that NaN, so the run stops with a time
// step too small (doc/notes/loop.md, section 11). The windows keep the latch's
// switching within steps of hwin.
//
// The reference of the decks rises at t_first + k / f_ref, every edge after
// t_switch late by t_step, as their tanh source does.

`include "constants.vams"
`include "disciplines.vams"

module step_window(a, vss);
    inout a, vss;
    electrical a, vss;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    parameter real f_ref    = 250e6 from (0:inf);     // Hz, reference
    parameter real t_first  = 1e-9;                   // s, first rising edge
    parameter real t_step   = 0;                      // s, phase step of the reference
    parameter real t_switch = 1;                      // s, time of the phase step
    parameter real t_event1 = 1;                      // s, pump turn-on
    parameter real t_event2 = 1;                      // s, counter release
    parameter real hwin     = 2e-12 from (0:inf);     // s, largest step in a window
    parameter real lead     = 150e-12 from [0:inf);   // s, window before a rising edge
    parameter real lead_f   = 30e-12 from [0:inf);    // s, window before a falling edge
    parameter real trail    = 400e-12 from [0:inf);   // s, window after a rising edge or event
    parameter real trail_f  = 200e-12 from [0:inf);   // s, window after a falling edge

    real shift, phase, frac, to_rise, since_rise, to_fall, since_fall, h;

    analog begin
        shift = 0;
        if ($abstime > t_switch)
            shift = t_step;
        phase      = f_ref * ($abstime - t_first - shift);
        frac       = phase - floor(phase);
        since_rise = frac / f_ref;
        to_rise    = (1.0 - frac) / f_ref;
        since_fall = (frac - 0.5) / f_ref;
        to_fall    = (0.5 - frac) / f_ref;

        // inside a window the step is hwin; just before one it may not jump in
        h = 1.0;
        if (to_rise < lead || since_rise < trail)
            h = hwin;
        else if ((to_fall >= 0 && to_fall < lead_f) || (since_fall >= 0 && since_fall < trail_f))
            h = hwin;
        else if (($abstime >= t_event1 - lead_f && $abstime < t_event1 + trail)
                 || ($abstime >= t_event2 - lead_f && $abstime < t_event2 + trail))
            h = hwin;
        else if (to_rise < lead + 10e-12)
            h = max(hwin, to_rise - lead);
        else if (to_fall >= 0 && to_fall < lead_f + 10e-12)
            h = max(hwin, to_fall - lead_f);
        else if ($abstime < t_event1 - lead_f && $abstime > t_event1 - lead_f - 10e-12)
            h = max(hwin, t_event1 - lead_f - $abstime);
        else if ($abstime < t_event2 - lead_f && $abstime > t_event2 - lead_f - 10e-12)
            h = max(hwin, t_event2 - lead_f - $abstime);
        if (h < 1.0)
            $bound_step(h);

        // no current: the instrument only bounds the step
        I(a, vss) <+ 0.0;
    end
endmodule
