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

## 10 Band 15 short of 4.75 GHz at ff, 125 C and R and C +20%

At ff transistors, 125 C and every R and C at +20%, band 15 at gain code 7
did not reach 4.75 GHz at the end of the reach that the logic holds in lock
(0.912 of Vcal), at either end of the supply. N = 19 then had no band and
gain code that holds it. The vco deck, with the loads and codes of the top
level and lfp and lfn at vdd/2 plus and minus Vd/2, gave the figures below
on the cells of 4936cf8 (dev runs of 2026-12-24).

| Supply | Vd | Band 15, gain code 7 |
|---|---|---|
| 0.735 V | +0.228 V | 4.592 GHz |
| 0.735 V | +0.2625 V (+Vcal) | 4.635 GHz |
| 0.665 V | +0.228 V | 4.541 GHz |
| 0.665 V | +0.2375 V (+Vcal) | 4.553 GHz |

### 10.1 Cause

bias_ref sets its reference as 4/7 of vdd across R4, 40k times rscale, and
every current of the VIC copies it: the centre current, the band cells and
the degenerated pair's tails. With R at +20% every band current falls by a
sixth. At 0.735 V the operating point gave 8.74 uA of reference, 0.94 mA of
centre current, 222 uA a band code and 4.69 mA in the output diode, against
10 uA, 1.05 mA and 250 uA at tt. With R4 alone divided by a factor (every
VIC current times that factor), band 15 at +Vcal and 0.665 V ran at 4.553,
4.800, 5.024 and 5.224 GHz for 1.0, 1.1, 1.2 and 1.3, so the frequency there
moves as the current to the power of about 0.53.

The three corners put R +20% only with ss transistors, where band 15 tops
out above 6 GHz, and the crossings put fast and hot with R -20% only. The
block bench's f_high is taken at Vd = +0.3 V, beyond the held reach.

N = 19 calibrates without cal_fail when band 15's count at +Vcal lies at
least one N step above the target, so band 15 must reach about 5.0 GHz at
+Vcal there: about 1.2 times the current.

### 10.2 The other end of the spread

The same resistor puts every band current 1.5 times higher at R -20% than
at R +20%. At ss, 0.665 V, 125 C and R and C -20% the ring is fastest per
ampere, and the replica's vbp already reached 0 V near the top of band 15:
the loads could pass no more current at the held swing, the swing grew and
the frequency fell. At the bottom, band 0 at gain code 0 and Vd = -0.3 V, vbp
stood at the replica's highest level (0.336 V) with an 88 mV swing. The ring
therefore spans the VIC's whole output range at that crossing, and a wider
band step needs a wider ring range.

### 10.3 Attempts

Each attempt was run on copies of the vco deck at the crossings (dev runs
of 2026-12-24). Attempt 1 was also run in a crossings run of c402288, which
was stopped once its ring points were in, and attempt 3 in the block bench
at tt (`make blocks CORNER=tt WORKERS=8`, 6463 s of CPU and 1464 s of wall
time).

1. Band cells and their switches at 1.3 times the fins, their source
   resistors divided by 1.3 (325 uA a band code). Band 15 reached 5.196 GHz
   at the held reach and 5.222 GHz at +Vcal at 0.665 V, and 5.327 GHz at
   +Vcal at 0.735 V (1.4 and 1.5 times gave 5.431 and 5.633 GHz at +Vcal).
   At ss, 125 C and R and C -20% the ring points came out of order: band 13
   ran at 6.991 GHz with vbp at 2.5 mV, band 14 at 6.970, band 15 at 6.929
   and the top (band 15, gain code 7, Vd = +0.3 V) at 6.829 GHz with a
   274 mV swing. The oscillator table cannot be composed there, and the
   block bench stops on it.
2. The ring's loads, the replica's half stage and every PMOS load of the
   prescaler and clock_load on vbp at 1.3 times the fins, with the band
   cells of attempt 1. Band 15 reached 5.348 GHz at the held reach and
   5.374 GHz at +Vcal at 0.665 V, and at ss, 125 C and R and C -20% the
   ring ran in order to 8.313 GHz at the top (vbp 38 mV). Band 0 at gain
   code 0 and Vd = -0.3 V stopped oscillating there: vbp stood at the
   replica's highest level (0.346 V) and the swing was 1.1 mV. The loads
   alone, with the former band cells, gave 4.673 GHz at the held reach.
3. Attempt 2 with the replica's output device N10 at 384 fins in place of
   192, so that the same 250 Ohm takes vbp higher. Band 0 at ss, 125 C and
   R and C -20% then ran at 1.940 GHz with a 117 mV swing and vbp at
   0.373 V, the top of band 15 there at 8.252 GHz with vbp at 40 mV, and
   band 15 at ff, 125 C, 0.665 V and R and C +20% at 5.342 GHz at +Vcal.
   The replica pole driven directly rose from 550 to 602 MHz at ff and from
   108 to 148 MHz at ss. In the block bench at tt every row held but one:
   bias_chain_jitter rose to 1.539 ps at N = 12 against the row's 1.5 ps
   (1.459 ps in an earlier CI run). The larger loads give the ring more
   hertz per ampere (band 8 at gain code 4 and Vd = 0: 5.168 GHz against
   4.385 GHz before), so 3.0 GHz is made at less tail current, whose copies
   then carry more relative noise. The top of the range at tt rose to
   7.65 GHz, with the divider counting at 8.42 GHz. The VIC drew 5.68 mW at
   band 15, gain code 4 and Vd = 0 at tt, against 4.98 mW (vco deck with
   the VIC on its own supply), over the plan's 5 mW.

### 10.4 Outcome

None of the three is built: the first leaves no oscillator table at ss,
125 C and R and C -20%, the second stops the ring at the bottom of band 0
there, and the third misses bias_chain_jitter at tt, which the built design
meets. Closing both ends of the spread needs a ring whose current range at
one corner covers the 1.5 times of the resistor's spread on top of the
calibrated range, with the bias chain's noise held at the lower current, or
band currents that do not follow the resistor. The crossings
ff_hot_rc_high and ff_hot_rc_high_low stay open in signoff/pending, and the
datasheet's range statement names the case. In make crossings of 2026-12-24
on the cells of 1d0053c, band 15 at gain code 7 reached 4.606 GHz at the held
reach at 0.735 V and 4.526 GHz at 0.665 V, and the block bench stopped at its
I/Q run at N = 19, which no code reaches (doc/crossings.md).

The block bench now also runs band 15 at gain code 7 at the end of the held
reach (row f_high_reach), and counts the values of N whose calibration on
the oscillator table ends with cal_fail (row calibration_clear), and make
crossings runs fast and hot with R and C +20% at 0.665 and 0.735 V.
