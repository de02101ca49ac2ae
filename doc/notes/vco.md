# Design notes: oscillator group

## 1 Ring stage gain too low to oscillate

The first ring stage used a 96-fin input pair and 192-fin triode loads. In a
tt run of the ring alone, with vbn from a DC level through 1 kOhm, the oscillation
decayed from the reset to a 17 mV ripple. The stage had a small-signal gain of
0.77 at the balance point, because the triode loads run close to saturation at
the full swing and the pair was in strong inversion at 1.4 mA. A four-stage ring
needs a gain above 1.41.

The pair was widened to 384 fins, which puts it near weak inversion, and the
load cut to 96 fins. The gain rose to about 2.1 and the ring started on every
run after that. With this gain the ring runs close to a sine and its output
reaches only about 0.7 of the replica's full swing, so vref was lowered to 0.56
of vdd (0.31 V full swing) to give about 0.19 V at the ring outputs.

## 2 Replica loop oscillating

With the two-stage replica amplifier first left uncompensated, the same ring
run showed vbp moving between 0.16 and 0.29 V and the replica's low level
between 0.25 and 0.55 V at about 2 GHz, while the averages looked plausible.
The loop gain of about 100 had no dominant pole.

A 1 pF capacitor from the first-stage output to vdd was added as the dominant
pole. The loop bandwidth is then about 300 MHz with the vbp and replica poles
above 2 GHz, and vbp and the low level hold within 0.1 mV in the same run.

## 3 Time step too small in the bias_ref bench

benches/bias_ref.sp first ran with a 1 ns print step and no limit on the
step. At every corner ngspice stopped with "Timestep too small" inside the kit
inverter that squares rst, at the edge of rst.

The maximum step was set to 20 ps. The kit inverter's extracted netlist needs
steps of that order near an edge, and the whole run still takes about 5 s.

## 4 VIC input headroom

A source-degenerated pair with its tails as current sources cannot hold its
input range at 0.7 V. With the inputs at vdd/2 plus or minus 0.125 V and a
gate-source voltage of about 0.25 V, the lower source falls to 0.0 V and its
tail collapses. A resistive input was rejected as well, because it would draw
DC current from the floating loop filter.

The input pair was made 320 fins wide at 20 uA a side, so it works in weak
inversion with a gate-source voltage near 0.17 V. The tails are 128-fin devices
at the same low current density, which hold their current down to about 0.1 V.
The sources then stay above about 0.05 V over plus or minus 0.25 V of input.

## 5 Tuning curve bent at its ends

The first VIC ran its input pair at 20 uA a side with 320 fins. On the vco
bench at tt (band 9, gain 4) the slope was 2.7 GHz/V at plus and minus 0.25 V
against 1.8 GHz/V at the centre. The source on the low input side fell to about
0.05 V, its tail lost current, and the lost tail current added to the
difference current.

The pair current was halved to 10 uA with 640 fins, which raises the sources by
about 40 mV, and the PMOS copies now double the difference current. The same
sweep then gave 2.0 GHz/V at the centre and 2.3 GHz/V at the ends.

## 6 Ring reset moved both outputs of stage 0

ring_start first pulled a (p0) down with a 96-fin NMOS switch. In the operating
point of the vco bench with rst high, p0 and n0 were both low (0.11 and 0.15 V),
because the pull-down also drags the shared tail of stage 0, and stages 1 to 3
sat balanced within 1 mV. The release of rst was then mostly a common-mode step.

The switch is now a PMOS pull-up on p0, driven through a kit inverter, with a
matching PMOS dummy held off on n0. It moves p0 alone, so the release is a
differential step into stage 1. Both versions started the ring within the 2 ns
that the bench allows before it measures, at the same frequency.

## 7 Time step too small in the bias_ref bench at ff

After the kit inverter inside bias_ref was replaced by a 1-fin inverter of its
own, the bias_ref bench (benches/bias_ref.sp at ff) stopped with "Timestep too
small" in the bench's first kit inverter (node x1.n_m0_d) at the fall of rst,
100 ns into the run. The tt and ss runs were clean. The rst source fell over
1 ns, which holds the kit inverter in its high-gain region for that whole
time, and the change of load on rst was enough to make the step control fail
there.

The edges of the rst source were shortened to 20 ps, as in the vco bench. The
bench then ran at tt, ss and ff with the same iref_ua as before (9.84 uA at
tt) and no change in run time. A maximum step of 10 ps also cured it but
doubled the run time.

## 8 No operating point at ss with the ring held in reset

The vco bench took its operating point with rst high. At ss it failed after
gmin and source stepping, and with the VIC of 4x current it still failed at
ss (band 9, band 15) and ff (band 9) in op runs of the same deck. A
temperature sweep of the operating point at ss from 25 to 125 C converged at
every 5 C step, so the 125 C point exists and only the start from zero fails.

The failure needs the ring in reset, the replica loop closed, the prescaler
and the out_buffer together. Ring, replica, prescaler and out_buffer on an
ideal 105 uA tail bias fail alone at ss, and converge when any one of the
following holds: rst low, vbp held by a source, the prescaler removed or the
out_buffer removed. Held by ring_start, the ring stands within a few mV of
balance (p0 - n0 = 5 mV, p1 - n1 = 10 mV and p3 - n3 = 43 mV at ss, band 8),
so both prescaler outputs sit within 0.4 mV of each other and the
out_buffer's comparator sits mid-rail. Their states are set by microvolts
through several gains above unity, and along the temperature sweep the
prescaler's second flip-flop and the duty-correction latch changed state. A
pull-down on n0 next to the pull-up on p0 switched the reset state fully but
failed in more cases, so ring_start was left as it is.

The bench now takes its operating point with rst low, where the ring sits at
its symmetric point and every code converged (band 0 and 15, gain 0 and 7,
Vd of plus and minus 0.3 V, and band 9 at ss and ff). rst is then high from
0.05 to 1 ns and the ring reaches the reset state in the transient. The
measurement starts at 3 ns and counts 10 cycles, because band 0 at gain 0
and Vd = -0.3 V runs at 1.33 GHz on this bench at ff.

## 9 Time step too small at ff after the cml2cmos

With the operating point cured, the vco bench at ff stopped with a time
step of 2.5e-24 s at 11.0 ns (band 9) and 4.1 ns (band 15, gain 7, Vd =
0.3 V). ngspice named a node of the first kit code inverter, but the last
saved state was normal, with only pre_out and the clock-load buffer
switching. pre_out was left without a load on the bench and overshot vdd by
24 mV on its edges.

The counter's clock load (20 fins of each type) was placed on pre_out, as
each block must drive its next stage. Both ff cases then ran to the end
(4.607 and 6.413 GHz). The run without cml2cmos also ran to the end, so the
fault lies in how that unloaded output switches, not in the ring.
