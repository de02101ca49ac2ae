#!/usr/bin/env python3
# =============================================================================
# mismatch.py    reference and copies over fixed mismatch seeds
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import closed_loop, fit, oscillator, pump, run, spice, trim  # noqa: E402

# Seeds of each corner, fixed before the pump's common-mode feedback and end
# currents were sized on 2026-12-23. Seeds 1 to 64, on which earlier sizes
# were chosen, are left out. ff runs at -40 C, where weak inversion spreads
# most, so it takes 256.
SEEDS        = {"tt": tuple(range(1001, 1065)),
                "ss": tuple(range(2001, 2065)),
                "ff": tuple(range(3001, 3257))}
CODES        = (19, 12)
F_REF        = 250e6

# One-sided bound on a sigma, and the spread a loop row is judged at
CONFIDENCE   = 0.95
LOOP_SIGMAS  = 3

# VIC points: the top of band 15, and the centre current in and after RESET
TOP          = {"band": 15, "gain": 7, "vd": 0.3}
CENTRE       = {"band": 8, "gain": 4, "vd": 0.0}

# Ring runs near the top of the range: the nominal top, and two bands lower at
# gain code 4, so that a seed down to about a third under the nominal current
# still lies between points. They run at tt, where the top's row is judged.
RING_POINTS  = {"ring_top": (15, 7, 0.3), "ring_b15": (15, 4, 0.0), "ring_b13": (13, 4, 0.0)}
RING_CORNER  = "tt"

# Loop inputs that this bench does not measure, from the block bench of the
# CI run of 088dfc2 (2026-12-23): replica pole, detector reset pulse and the
# divider's latency at N = 19. The replica pole deck alone takes over 300 s
# of CPU, so each is taken as a bound of 10% either side of that run's
# figure, and the loop rows take the worst end of each.
LOOP_RUN     = {"tt": {"pole_hz": 71.10e6, "reset_s": 49.86e-12, "latency_s": 76.55e-12},
                "ss": {"pole_hz": 50.19e6, "reset_s": 68.48e-12, "latency_s": 86.39e-12},
                "ff": {"pole_hz": 89.06e6, "reset_s": 37.75e-12, "latency_s": 69.64e-12}}
LOOP_BOUND   = 0.10

# The trim sets the count difference between plus and minus Vcal at N = 12
# just under its target (run.TRIM_TARGET, the register's reset value), so the
# trimmed gain lies below the target's gain by at most one code step, 13% at
# the widest.
GAIN_STEP    = 0.13

# The logic holds Vd within Vcal less two counts (model/oscillator.py)
REACH_SHARE  = oscillator.REACH_SHARE

# The pump units at their largest part, bit 4, and the side of the reach
# where each is nearest its rail: (unit, drain node, source node, sign of Vd)
UNITS = (
    ("source_up", "x3.nsource_up4", "x3.src_up", "vdd", +1),
    ("sink_up",   "x3.nsink_up4",   "x3.snk_up", "0",   +1),
    ("source_dn", "x3.nsource_dn4", "x3.src_dn", "vdd", -1),
    ("sink_dn",   "x3.nsink_dn4",   "x3.snk_dn", "0",   -1),
)

# Device whose drawn offset each seed reads back
PROBE        = "x3.nsource_up4"

# Common-mode current of the feedback's gain run
CM_PROBE_A   = 1e-6


# =============================================================================
# Statistics
# =============================================================================

def sigma_pct(values):
    """Sample standard deviation as a share of the mean, percent."""
    values = [float(v) for v in values]
    if len(values) < 2:
        raise ValueError(f"a sigma needs two values or more, not {len(values)}")
    if any(not math.isfinite(v) for v in values):
        raise ValueError("a value is not finite")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError("the mean is zero")
    spread = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return 100 * spread / abs(mean)


def gamma_lower(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if a <= 0 or x < 0:
        raise ValueError(f"P({a!r}, {x!r}) is not defined here")
    if x == 0:
        return 0.0
    front = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1 / a
        for step in range(1, 10000):
            term *= x / (a + step)
            total += term
            if abs(term) < abs(total) * 1e-15:
                return front * total
        raise ValueError(f"P({a}, {x}): the series did not converge")
    # continued fraction for Q = 1 - P (modified Lentz)
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, 10000):
        an = -step * (step - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        fraction *= delta
        if abs(delta - 1) < 1e-15:
            return 1 - front * fraction
    raise ValueError(f"P({a}, {x}): the continued fraction did not converge")


def chi2_quantile(probability, dof):
    """x below which a chi-square variable of dof degrees of freedom lies with the probability."""
    if not 0 < probability < 1 or dof < 1:
        raise ValueError(f"no quantile {probability!r} of {dof!r} degrees of freedom")
    low, high = 0.0, dof + 40 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if gamma_lower(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bound_factor(count, confidence=CONFIDENCE):
    """Factor from the sample sigma of count values to its one-sided upper confidence bound."""
    if count < 2:
        raise ValueError(f"a bound needs two values or more, not {count}")
    return math.sqrt((count - 1) / chi2_quantile(1 - confidence, count - 1))


def spread_mv(values):
    """Mean and sample deviation of voltages, mV."""
    values = [1e3 * float(v) for v in values]
    if len(values) < 2 or any(not math.isfinite(v) for v in values):
        raise ValueError("a spread needs two finite values or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def offsets_drawn(probes):
    """The seeds' read-back offsets, volts by seed: every one non-zero and no two equal."""
    if len(probes) < 2:
        raise ValueError("the read-back needs two seeds or more")
    zero = sorted(seed for seed, value in probes.items() if not (math.isfinite(value) and value != 0))
    if zero:
        raise ValueError(f"seeds {zero} read back no offset: mismatch was not drawn")
    seen = {}
    for seed, value in sorted(probes.items()):
        key = f"{value:.9e}"
        if key in seen:
            raise ValueError(f"seeds {seen[key]} and {seed} read back the same offset {value:.6e} V: "
                             "the seed did not reach the deck")
        seen[key] = seed
    return True


def worst(by_seed, nominal):
    """Seed whose value lies furthest from nominal, and its signed deviation in percent."""
    if not by_seed:
        raise ValueError("no seeds")
    if not (math.isfinite(nominal) and nominal != 0):
        raise ValueError(f"nominal {nominal!r} is not a finite, non-zero value")
    deviation = {seed: 100 * (value / nominal - 1) for seed, value in by_seed.items()}
    seed = max(sorted(deviation), key=lambda s: abs(deviation[s]))
    return seed, deviation[seed]


def step_pct(after, during):
    """Centre current after RESET against its level in RESET, percent."""
    if not (math.isfinite(after) and math.isfinite(during) and during > 0):
        raise ValueError(f"bad centre currents {after!r} after and {during!r} in RESET")
    return 100 * (after / during - 1)


def frequency_at(points, vbn):
    """Ring frequency at vbn, log-linear between the ring's (vbn, Hz) points and along the end segments past them.

    The second value is True when vbn lies outside the points.
    """
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("two ring points or more are needed")
    if any(b[0] <= a[0] or b[1] <= a[1] for a, b in zip(points, points[1:])):
        raise ValueError("the ring frequency does not rise with vbn over the points")
    if vbn <= points[0][0]:
        (v0, f0), (v1, f1) = points[0], points[1]
    elif vbn >= points[-1][0]:
        (v0, f0), (v1, f1) = points[-2], points[-1]
    else:
        (v0, f0), (v1, f1) = next((a, b) for a, b in zip(points, points[1:]) if a[0] <= vbn <= b[0])
    share = (vbn - v0) / (v1 - v0)
    outside = not points[0][0] <= vbn <= points[-1][0]
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0))), outside


def trimmed_gains(vdd):
    """Highest and lowest VCO gain that the logic's trim can leave, Hz per volt."""
    vcal = oscillator.VCAL_SHARE * vdd
    high = run.TRIM_TARGET * trim.TRIM_N * F_REF / trim.CYCLES / (2 * vcal)
    return high, high / (1 + GAIN_STEP)


# =============================================================================
# Deck
# =============================================================================

def bits(value, count):
    return [(value >> bit) & 1 for bit in reversed(range(count))]


def state(vdd, band, gain, vd, pump, rst, vd_pump=0.0):
    """alter lines that put the deck's sources in one state."""
    levels = {f"vband{3 - i}": b for i, b in enumerate(bits(band, 4))}
    levels |= {f"vgain{2 - i}": b for i, b in enumerate(bits(gain, 3))}
    levels |= {f"vpump{4 - i}": b for i, b in enumerate(bits(pump, 5))}
    levels["vrst"] = rst
    lines = [f"alter {name} dc={level * vdd:.4f}" for name, level in levels.items()]
    lines += [f"alter vinp dc={vdd / 2 + vd / 2:.4f}", f"alter vinn dc={vdd / 2 - vd / 2:.4f}",
              f"alter vlfp dc={vdd / 2 + vd_pump / 2:.4f}", f"alter vlfn dc={vdd / 2 - vd_pump / 2:.4f}"]
    return lines


def free_lines(vdd, reach, sign):
    """alter lines that turn up and down on together and leave the pump's common mode free at Vd = sign times reach."""
    return [f"alter vup dc={vdd:.4f}", "alter vupb dc=0", f"alter vdn dc={vdd:.4f}", "alter vdnb dc=0",
            "alter rcm = 1e12", f"alter vlfp dc={sign * reach / 2:.4f}", f"alter vlfn dc={-sign * reach / 2:.4f}"]


def unit_headroom(name, device, drain, source):
    node = lambda n: "0" if n == "0" else f"v({n})"
    return f"let hr_{name} = (abs({node(drain)}-{node(source)})-abs(@n.{device}[vdssat]))*1e3"


def operating_points(vdd, reach, nominal=False):
    """Control lines of one seed: the top of band 15 with pump code 19, the centre
    current with code 12 after RESET and in it, the keeper in standby, and the pump
    with up and down on and its common mode free at both ends of the reach."""
    lines = [".control"]
    lines += state(vdd, TOP["band"], TOP["gain"], TOP["vd"], CODES[0], 0) + ["op"]
    lines += ["let vic_top = @n.x2.n28[ids]", "let vbn_top = v(vbn)", f"let pump_src_{CODES[0]} = i(vlfp)",
              f"let pump_snk_{CODES[0]} = -i(vlfn)", "let iref = @n.x1.n11[ids]",
              f"let offset_probe = @n.{PROBE}[delvtrand]",
              f"print vic_top vbn_top pump_src_{CODES[0]} pump_snk_{CODES[0]} iref offset_probe"]
    lines += state(vdd, CENTRE["band"], CENTRE["gain"], CENTRE["vd"], CODES[1], 0) + ["op"]
    lines += ["let centre_after = @n.x2.n28[ids]", f"let pump_src_{CODES[1]} = i(vlfp)",
              f"let pump_snk_{CODES[1]} = -i(vlfn)", "let pbias_run = v(x2.pbias)",
              f"print centre_after pump_src_{CODES[1]} pump_snk_{CODES[1]} pbias_run"]
    # standby: the keeper alone holds pbias
    lines += ["alter ven dc=0", "op", "let pbias_standby = v(x2.pbias)", "print pbias_standby", f"alter ven dc={vdd:.4f}"]
    lines += state(vdd, CENTRE["band"], CENTRE["gain"], CENTRE["vd"], CODES[1], 1) + ["op"]
    lines += ["let centre_reset = @n.x2.n28[ids]", "print centre_reset"]
    # pump with up and down on at code 19, common mode free
    lines += state(vdd, TOP["band"], TOP["gain"], TOP["vd"], CODES[0], 0)
    for label, sign in (("pos", +1), ("neg", -1)):
        lines += free_lines(vdd, reach, sign) + ["op", f"let cm_{label} = v(cm)"]
        units = [unit for unit in UNITS if unit[4] == sign]
        lines += [unit_headroom(f"{name}_{label}", device, drain, source) for name, device, drain, source, _ in units]
        lines.append(f"print cm_{label} " + " ".join(f"hr_{name}_{label}" for name, *_ in units))
    if nominal:
        lines += [f"alter icm dc={CM_PROBE_A:.3e}", "op", "let cm_probe = v(cm)", "print cm_probe", "alter icm dc=0"]
    lines += ["rusage", ".endc"]
    return lines


# Copies and mirrors of the chain: (figure, device, drain node, source node).
# The band cells and pump units are taken at their largest part.
HEADROOM = (
    ("bias_ref_n7",          "x1.n7",           "x1.sense",    "vdd"),
    ("bias_ref_n10",         "x1.n10",          "iref",        "vdd"),
    ("bias_ref_n15",         "x1.n15",          "iref_cp",     "vdd"),
    ("bias_ref_n4",          "x1.n4",           "x1.gate",     "x1.tail"),
    ("bias_ref_n6",          "x1.n6",           "x1.gate",     "vdd"),
    ("vic_n1",               "x2.n1",           "x2.pbias",    "x2.srcn1"),
    ("vic_n3",               "x2.n3",           "x2.pbias",    "x2.srcn3"),
    ("vic_n19",              "x2.n19",          "x2.cdrn",     "x2.srcc"),
    ("vic_n23",              "x2.n23",          "x2.cell3",    "x2.srcc3"),
    ("pump_nfeed_p",         "x3.nfeed_p",      "x3.bp",       "x3.srcfeed"),
    ("pump_nfeed_n",         "x3.nfeed_n",      "x3.bnc",      "vdd"),
    ("pump_nsource_up4",     "x3.nsource_up4",  "x3.src_up",   "vdd"),
    ("pump_nsink_up4",       "x3.nsink_up4",    "x3.snk_up",   "0"),
    ("pump_nfp_tn",          "x3.nfp_tn",       "x3.ftnp",     "0"),
    ("pump_nfp_tp",          "x3.nfp_tp",       "x3.ftpp",     "vdd"),
    ("pump_nfn_tn",          "x3.nfn_tn",       "x3.ftnn",     "0"),
    ("pump_nfn_tp",          "x3.nfn_tp",       "x3.ftpn",     "vdd"),
)


def headroom_lines():
    """Control lines of a nominal run: every copy's Vds less its saturation need, mV."""
    lines = []
    for name, device, drain, source in HEADROOM:
        node = lambda n: "0" if n == "0" else f"v({n})"
        lines.append(f"let hr_{name} = (abs({node(drain)}-{node(source)})-abs(@n.{device}[vdssat]))*1e3")
    lines.append("let vds_band_cell = abs(v(x2.srcc3)-v(x2.cell3))*1e3")
    lines.append("print " + " ".join(f"hr_{name}" for name, *_ in HEADROOM) + " vds_band_cell")
    return lines


def deck_body(lines):
    return (spice.ROOT / "benches" / "mismatch.sp").read_text().replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


SEED_FIGURES = (["vic_top", "vbn_top", "iref", "offset_probe", "centre_after", "centre_reset", "pbias_run",
                 "pbias_standby", "cm_pos", "cm_neg"]
                + [f"pump_{side}_{code}" for code in CODES for side in ("src", "snk")]
                + [f"hr_{name}_{'pos' if sign > 0 else 'neg'}" for name, _, _, _, sign in UNITS])


# The deck's own solver line: source stepping alone, without gmin stepping.
SOURCE_STEPPING = "\n.options noopiter gminsteps=0\n"
# Runs ("nominal", "seed3021") whose operating points took the second start.
GMIN_SEEDS = []


def seed_run(seed, vdd, reach):
    """One seed, or the design without mismatch for seed None.

    A seed whose operating points fail by source stepping is run again with
    ngspice's own start, direct Newton and then gmin stepping; at ff seed
    3021 failed its free common mode at -reach by source stepping in the CI
    run of f6527eb, and 7 of 256 seeds took the second start in a dev run
    (doc/notes/matching.md, section 8.1). Any other error, or a failure of
    both starts, still fails the bench.
    """
    tag = "nominal" if seed is None else f"seed{seed:04d}"
    lines = operating_points(vdd, reach, nominal=seed is None)
    if seed is not None:
        lines.insert(0, ".param mismatch=1")
    preamble = () if seed is None else (f".option seed={seed}",)
    body = deck_body(lines)
    if SOURCE_STEPPING not in body:
        raise spice.SimulationError(f"{tag}: the mismatch deck has no line '{SOURCE_STEPPING.strip()}'")
    try:
        log = spice.run(tag, body, preamble=preamble, sparse_retry=False)
    except spice.SimulationError as error:
        if not closed_loop.OP_FAILED.search(str(error)):
            raise
        print(f"{tag}: no operating point by source stepping ({error}); run again with gmin stepping", flush=True)
        GMIN_SEEDS.append(tag)
        tag = f"{tag}_gmin"
        log = spice.run(tag, body.replace(SOURCE_STEPPING, "\n"), preamble=preamble)
    return figures_of(tag, log, SEED_FIGURES + (["cm_probe"] if seed is None else []))


def figures_of(tag, log, names):
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{tag}: the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


# =============================================================================
# Headroom at ss
# =============================================================================

def header_at(temperature):
    """The corner's header that signoff gives, at another temperature."""
    header, _, _ = spice.environment()
    text, count = re.subn(r"^\.temp\s+\S+$", f".temp {temperature}", header.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"{header} has no single .temp line")
    return text


def headroom_run(label, temperature, vdd, reach):
    """Nominal devices at the corner's process and supply: every copy's headroom with the pump's
    outputs held at the reach, then the pump units' with its common mode free at both ends."""
    header = spice.run_folder(f"headroom_{label}") / f"header_{label}.spice"
    header.write_text(header_at(temperature))
    lines = [".control"] + state(vdd, TOP["band"], TOP["gain"], TOP["vd"], CODES[0], 0, reach) + ["op"]
    lines += headroom_lines()
    names = [f"hr_{name}" for name, *_ in HEADROOM] + ["vds_band_cell"]
    for side, sign in (("pos", +1), ("neg", -1)):
        units = [unit for unit in UNITS if unit[4] == sign]
        lines += free_lines(vdd, reach, sign) + ["op", f"let cm_{side} = v(cm)"]
        lines += [unit_headroom(f"{name}_{side}", device, drain, source) for name, device, drain, source, _ in units]
        lines.append(f"print cm_{side} " + " ".join(f"hr_{name}_{side}" for name, *_ in units))
        names += [f"cm_{side}"] + [f"hr_{name}_{side}" for name, *_ in units]
    lines += ["rusage", ".endc"]
    log = spice.run(f"headroom_{label}", deck_body(lines), header=header)
    return figures_of(f"headroom_{label}", log, names)


# =============================================================================
# Bench
# =============================================================================

def ring_point(tag, band, gain, vd):
    figures = run.ring_frequency(band, gain, vd, tag, lowest=3e9)
    if "vbn_avg" not in figures:
        raise spice.SimulationError(f"{tag}: the vco deck printed no vbn_avg")
    return figures["vbn_avg"], figures["freq"]


def pump_charge():
    """The loop's pump current at code 19, as the fit and the budget take it (model/pump.py)."""
    up, down = pump.loop_current(CODES[0], "pump_charge")
    return {"icp_ua": up * 1e6, "icp_dn_ua": down * 1e6}


def loop_at(n, scale, kvco, charge, inputs):
    """Bandwidth (MHz) and margin (degrees) of the fitted loop at N = n, the pump current scaled."""
    given = {"icp_up_a": charge["icp_ua"] * 1e-6 * scale, "icp_dn_a": charge["icp_dn_ua"] * 1e-6 * scale,
             "kvco_hz_v": {m: kvco for m in fit.N_RANGE}, **inputs}
    loop = fit.loops(given)[n]
    return loop.bandwidth() / (2 * math.pi) / 1e6, loop.phase_margin_deg()


def bound_box(corner):
    """Every end of the stated bound on the pole, reset pulse and latency of a corner."""
    given = LOOP_RUN[corner]
    ends = (1 - LOOP_BOUND, 1 + LOOP_BOUND)
    return [{"pole_hz": given["pole_hz"] * a, "reset_s": given["reset_s"] * b, "latency_s": given["latency_s"] * c}
            for a in ends for b in ends for c in ends]


def extremes(by):
    low_key = min(by, key=lambda k: by[k][0])
    high_key = max(by, key=lambda k: by[k][0])
    margin_key = min(by, key=lambda k: by[k][1])
    return low_key, high_key, margin_key


def loop_figures(results, nominal, charge, vdd, corner, bounds):
    """Bandwidth and margin at N = 12 and 19 at both ends of the trimmed gain: at the pump's
    bound sigma times LOOP_SIGMAS either side over the bound box, and for each seed at the
    run's own loop inputs."""
    high, low = trimmed_gains(vdd)
    spread = {}
    for n in CODES:
        for side in (-1, +1):
            scale = 1 + side * LOOP_SIGMAS * bounds[n] / 100
            for kvco in (high, low):
                for index, inputs in enumerate(bound_box(corner)):
                    spread[(side, n, kvco, index)] = loop_at(n, scale, kvco, charge, inputs)
    low_key, high_key, margin_key = extremes(spread)
    figures = {
        "bandwidth_3s_min_mhz": spread[low_key][0], "bandwidth_3s_min_n": low_key[1],
        "bandwidth_3s_max_mhz": spread[high_key][0], "bandwidth_3s_max_n": high_key[1],
        "margin_3s_min_deg": spread[margin_key][1], "margin_3s_min_n": margin_key[1],
        "kvco_trim_high_ghz_v": high / 1e9, "kvco_trim_low_ghz_v": low / 1e9,
    }
    by = {}
    for seed, result in results.items():
        for n in CODES:
            scale = result[f"pump_src_{n}"] / nominal[f"pump_src_{n}"]
            for kvco in (high, low):
                by[(seed, n, kvco)] = loop_at(n, scale, kvco, charge, LOOP_RUN[corner])
    low_key, high_key, margin_key = extremes(by)
    figures |= {
        "bandwidth_min_mhz": by[low_key][0], "bandwidth_min_seed": low_key[0], "bandwidth_min_n": low_key[1],
        "bandwidth_max_mhz": by[high_key][0], "bandwidth_max_seed": high_key[0], "bandwidth_max_n": high_key[1],
        "margin_min_deg": by[margin_key][1], "margin_min_seed": margin_key[0], "margin_min_n": margin_key[1],
    }
    return figures


def three_sigma_cm(mean_mv, sigma_mv, nominal_mv):
    """Common-mode move from the nominal at LOOP_SIGMAS sigma below and above the seeds' mean, mV."""
    shift = mean_mv - nominal_mv
    return shift - LOOP_SIGMAS * sigma_mv, shift + LOOP_SIGMAS * sigma_mv


def headroom_3s(found, pattern, low_mv, high_mv):
    """Least unit headroom with the common mode moved to its three-sigma ends, mV: a sink loses
    what the common mode falls, and a source what it rises."""
    least = []
    for name, _, _, source, sign in UNITS:
        value = found[pattern.format(name=name, side="pos" if sign > 0 else "neg")]
        least.append(value + min(low_mv, 0) if source == "0" else value - max(high_mv, 0))
    return min(least)


def bench():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in SEEDS:
        raise ValueError(f"the mismatch bench has seeds for {', '.join(SEEDS)}, and this run is at {corner or 'no corner'}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    reach = REACH_SHARE * oscillator.VCAL_SHARE * vdd
    seeds = SEEDS[corner]
    tasks = {"nominal": lambda: seed_run(None, vdd, reach), "charge": pump_charge}
    if corner == "ss":
        tasks |= {"ss_cold": lambda: headroom_run("ss_cold", -40, vdd, reach),
                  "ss_hot": lambda: headroom_run("ss_hot", 125, vdd, reach)}
    if corner == RING_CORNER:
        tasks |= {tag: (lambda point=point, tag=tag: ring_point(tag, *point)) for tag, point in RING_POINTS.items()}
    tasks |= {seed: (lambda seed=seed: seed_run(seed, vdd, reach)) for seed in seeds}
    found = spice.parallel(tasks)
    nominal, charge = found["nominal"], found["charge"]
    results = {seed: found[seed] for seed in seeds}
    offsets_drawn({seed: r["offset_probe"] for seed, r in results.items()})
    factor = bound_factor(len(seeds))

    figures, lines = {"seeds": len(seeds), "bound_factor": factor, "reach_v": reach}, []
    figures["offset_probe_sigma_mv"] = spread_mv([r["offset_probe"] for r in results.values()])[1]
    bounds = {}
    for n in CODES:
        values = {seed: r[f"pump_src_{n}"] for seed, r in results.items()}
        seed, deviation = worst(values, nominal[f"pump_src_{n}"])
        sigma = sigma_pct(values.values())
        bounds[n] = sigma * factor
        figures[f"pump_sigma_code{n}_pct"] = sigma
        figures[f"pump_bound_code{n}_pct"] = bounds[n]
        figures[f"pump_worst_code{n}_pct"] = deviation
        figures[f"pump_worst_code{n}_seed"] = seed
        figures[f"pump_nominal_code{n}_ua"] = nominal[f"pump_src_{n}"] * 1e6

    values = {seed: r["vic_top"] for seed, r in results.items()}
    seed, deviation = worst(values, nominal["vic_top"])
    sigma = sigma_pct(values.values())
    figures |= {"vic_sigma_band15_pct": sigma, "vic_bound_band15_pct": sigma * factor,
                "vic_worst_band15_pct": deviation, "vic_worst_band15_seed": seed,
                "vic_nominal_band15_ma": nominal["vic_top"] * 1e3}

    iref = {seed: r["iref"] for seed, r in results.items()}
    figures |= {"iref_sigma_pct": sigma_pct(iref.values()), "iref_nominal_ua": nominal["iref"] * 1e6}

    tops = {}
    if corner == RING_CORNER:
        ring = [found[tag] for tag in RING_POINTS]
        tops = {seed: frequency_at(ring, r["vbn_top"]) for seed, r in results.items()}
        low_seed = min(tops, key=lambda s: tops[s][0])
        figures |= {"top_band15_min_ghz": tops[low_seed][0] / 1e9, "top_band15_min_seed": low_seed,
                    "top_band15_nominal_ghz": frequency_at(ring, nominal["vbn_top"])[0] / 1e9,
                    "top_band15_direct_ghz": found["ring_top"][1] / 1e9,
                    "top_band15_outside_points": sum(outside for _, outside in tops.values())}

    steps = {seed: step_pct(r["centre_after"], r["centre_reset"]) for seed, r in results.items()}
    step_seed = max(sorted(steps), key=lambda s: abs(steps[s]))
    figures |= {"reset_step_max_pct": abs(steps[step_seed]), "reset_step_worst_signed_pct": steps[step_seed],
                "reset_step_worst_seed": step_seed,
                "reset_step_nominal_pct": step_pct(nominal["centre_after"], nominal["centre_reset"])}

    keeper = {seed: 1e3 * (r["pbias_standby"] - r["pbias_run"]) for seed, r in results.items()}
    keeper_seed = max(sorted(keeper), key=lambda s: abs(keeper[s]))
    figures |= {"keeper_step_max_mv": abs(keeper[keeper_seed]), "keeper_step_worst_seed": keeper_seed,
                "keeper_step_sigma_mv": spread_mv([k / 1e3 for k in keeper.values()])[1],
                "keeper_step_nominal_mv": 1e3 * (nominal["pbias_standby"] - nominal["pbias_run"])}

    # common mode, both ends of the reach, against vdd/2
    half = vdd / 2
    cms = {(seed, side): r[f"cm_{side}"] - half for seed, r in results.items() for side in ("pos", "neg")}
    mean, sigma = spread_mv(cms.values())
    cm_key = max(sorted(cms), key=lambda k: abs(cms[k]))
    # the probe runs after the free state at -reach
    probe_shift = nominal["cm_probe"] - nominal["cm_neg"]
    if not probe_shift > 0:
        raise spice.SimulationError(f"the common mode moved by {probe_shift * 1e3:.4f} mV with {CM_PROBE_A * 1e6:.1f} uA "
                                    "into it: the feedback does not hold it")
    figures |= {"cm_mean_mv": mean, "cm_sigma_mv": sigma, "cm_worst_mv": 1e3 * cms[cm_key],
                "cm_worst_seed": cm_key[0], "cm_nominal_mv": 1e3 * (nominal["cm_pos"] - half),
                "cm_gain_ua_v": CM_PROBE_A * 1e6 / probe_shift}

    heads = {(seed, name): r[f"hr_{name}_{'pos' if sign > 0 else 'neg'}"]
             for seed, r in results.items() for name, _, _, _, sign in UNITS}
    head_key = min(sorted(heads), key=lambda k: heads[k])
    figures |= {"unit_headroom_min_mv": heads[head_key], "unit_headroom_min_seed": head_key[0],
                "unit_headroom_min_unit": UNITS.index(next(u for u in UNITS if u[0] == head_key[1]))}
    for name, _, _, _, sign in UNITS:
        figures[f"unit_headroom_nominal_{name}_mv"] = nominal[f"hr_{name}_{'pos' if sign > 0 else 'neg'}"]
    # the common mode's three-sigma ends against the nominal headroom: a low
    # common mode takes headroom from the sinks, a high one from the sources
    low, high = three_sigma_cm(mean, sigma, figures["cm_nominal_mv"])
    figures |= {"cm_three_sigma_low_mv": low, "cm_three_sigma_high_mv": high,
                "unit_headroom_3s_mv": headroom_3s(nominal, "hr_{name}_{side}", low, high)}

    figures |= loop_figures(results, nominal, charge, vdd, corner, bounds)
    figures |= {"icp_nominal_up_ua": charge["icp_ua"], "icp_nominal_dn_ua": charge["icp_dn_ua"]}
    figures["gmin_start_seeds"] = len(GMIN_SEEDS)

    for label in ("ss_cold", "ss_hot"):
        if label in found:
            figures[f"unit_headroom_3s_{label}_mv"] = headroom_3s(found[label], "hr_{name}_{side}", low, high)
        for name, value in found.get(label, {}).items():
            if name.startswith("cm_"):
                figures[f"{name}_{label}_mv"] = 1e3 * (value - half)
            else:
                figures[f"{name.replace('hr_', 'headroom_')}_{label}_mv"] = value

    lines.append(f"Seeds {seeds[0]} to {seeds[-1]} at {corner}; the sigma rows judge the one-sided "
                 f"{CONFIDENCE:.0%} chi-square bound, the sample sigma times {factor:.4f} at {len(seeds)} seeds. "
                 f"Each seed read back the offset of {PROBE}, and no two were equal or zero.")
    lines.append("Loop inputs: pump current at code 19 as the loop takes it (model/pump.py, loop_current) in this run, "
                 f"scaled by {LOOP_SIGMAS} times each code's bound sigma either side; VCO gain from the logic's trim rule "
                 f"(target {run.TRIM_TARGET} counts, and one {GAIN_STEP:.0%} code step under it), because the trim "
                 "calibrates the VCO gain and nothing calibrates the pump current; replica pole "
                 f"{LOOP_RUN[corner]['pole_hz'] / 1e6:.2f} MHz, detector reset {LOOP_RUN[corner]['reset_s'] * 1e12:.2f} ps "
                 f"and divider latency {LOOP_RUN[corner]['latency_s'] * 1e12:.2f} ps from the block bench of the CI run of "
                 f"088dfc2, each within {LOOP_BOUND:.0%} either side, worst end taken. The per-seed extremes use the "
                 "run's figures as they are.")
    lines.append("Operating points by source stepping, and by gmin stepping where that failed: "
                 + (", ".join(sorted(GMIN_SEEDS)) if GMIN_SEEDS else "none") + ".")
    if corner == RING_CORNER:
        lines.append("Top of band 15: each seed's vbn at band 15, gain 7, Vd = +0.3 V through the ring's frequency "
                     "against vbn from the vco runs of this run (" +
                     ", ".join(f"{tag} {v:.4f} V {f / 1e9:.3f} GHz" for tag, (v, f) in zip(RING_POINTS, ring)) +
                     "). The ring and replica carry no mismatch here, which leaves out their own share of the top's "
                     "spread, about 1.7% of a 3.0% sigma at tt (design review, section 6, DR-55).")
    else:
        lines.append(f"Top of band 15: not run at {corner}; its row is judged at {RING_CORNER}.")
    lines.append("Keeper: pbias in standby, where the keeper alone holds it, less pbias running, band 8, gain 4; "
                 "the wake deck closes the gate line's bypass for the wake cycles to take this step out.")
    lines.append(f"Common mode: up and down on at code 19, outputs at Vd = +/-{reach:.4f} V about a free common "
                 f"node, against vdd/2; the feedback's gain is {CM_PROBE_A * 1e6:.0f} uA into that node over the "
                 "common mode's move, nominal devices. Unit headroom: Vds less the saturation voltage of each bit-4 "
                 "unit at the end of the reach where it is nearest its rail.")
    if corner == "ss":
        lines.append(f"Headroom: Vds less the saturation voltage in mV at ss, {vdd} V, -40 and 125 C, nominal devices, "
                     f"band 15, gain 7, Vd = +0.3 V, pump code 19 with its outputs at Vd = +{reach:.4f} V, then the "
                     "units with the common mode free; vds_band_cell is the band-15 cell's Vds in mV, against 4kT/q "
                     "of 80 mV at -40 C and 137 mV at 125 C.")
    for seed in seeds:
        r = results[seed]
        top = f" ({tops[seed][0] / 1e9:.3f} GHz)" if tops else ""
        lines.append(f"seed {seed:4d}: iref {r['iref'] * 1e6:6.3f} uA, pump code 19 {r['pump_src_19'] * 1e6:6.2f} uA, "
                     f"code 12 {r['pump_src_12'] * 1e6:6.2f} uA, "
                     f"vic band 15 {r['vic_top'] * 1e3:6.4f} mA at vbn {r['vbn_top']:.4f} V{top}, "
                     f"centre {steps[seed]:+.2f}% across RESET, keeper {keeper[seed]:+.2f} mV, "
                     f"cm {1e3 * (r['cm_pos'] - half):+.1f}/{1e3 * (r['cm_neg'] - half):+.1f} mV, least unit headroom "
                     f"{min(r[f'hr_{n}_' + ('pos' if s > 0 else 'neg')] for n, _, _, _, s in UNITS):.1f} mV, "
                     f"offset {r['offset_probe'] * 1e3:+.3f} mV")
    return figures, lines


def main():
    spice.set_bench("mismatch")
    return spice.run_bench(bench)


if __name__ == "__main__":
    sys.exit(main())
