#!/usr/bin/env python3
# =============================================================================
# mismatch.py    reference and copies over fixed mismatch seeds
# =============================================================================

import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fit, oscillator, pump, run, spice, trim  # noqa: E402

SEEDS        = tuple(range(1, 65))
CODES        = (19, 12)
F_REF        = 250e6

# VIC points: the top of band 15, and the centre current in and after RESET
TOP          = {"band": 15, "gain": 7, "vd": 0.3}
CENTRE       = {"band": 8, "gain": 4, "vd": 0.0}

# Ring runs near the top of the range: the nominal top, and two bands lower at
# gain code 4, so that a seed down to about a third under the nominal current
# still lies between points.
RING_POINTS  = {"ring_top": (15, 7, 0.3), "ring_b15": (15, 4, 0.0), "ring_b13": (13, 4, 0.0)}

# Loop inputs that this bench does not measure, from a block bench run at tt
# on 2026-12-21 before the matched copies; the CI run of 675676d gave 70.50
# MHz, 49.86 ps and 75.99 ps, within 0.7% of them. The replica pole deck alone
# takes over 300 s of CPU, the whole of this bench's line.
POLE_HZ      = 70.98e6
RESET_S      = 49.86e-12
LATENCY_S    = 75.77e-12

# The trim sets the count difference between plus and minus Vcal at N = 12
# just under its target (run.TRIM_TARGET, the register's reset value), so the
# trimmed gain lies below the target's gain by at most one code step, 13% at
# the widest.
GAIN_STEP    = 0.13

# Pump outputs during the headroom runs: the held reach at ss (Vcal less two
# counts), where the up source drives the higher side.
REACH_SS_V   = 0.215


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


def operating_points(vdd):
    """Control lines of one seed: the top of band 15 with pump code 19, then the centre
    current with code 12 after RESET and in it."""
    lines = [".control"]
    lines += state(vdd, TOP["band"], TOP["gain"], TOP["vd"], CODES[0], 0) + ["op"]
    lines += ["let vic_top = @n.x2.n28[ids]", "let vbn_top = v(vbn)", f"let pump_src_{CODES[0]} = i(vlfp)",
              f"let pump_snk_{CODES[0]} = -i(vlfn)", "let iref = @n.x1.n11[ids]",
              f"print vic_top vbn_top pump_src_{CODES[0]} pump_snk_{CODES[0]} iref"]
    lines += state(vdd, CENTRE["band"], CENTRE["gain"], CENTRE["vd"], CODES[1], 0) + ["op"]
    lines += ["let centre_after = @n.x2.n28[ids]", f"let pump_src_{CODES[1]} = i(vlfp)",
              f"let pump_snk_{CODES[1]} = -i(vlfn)", "let pbias_run = v(x2.pbias)",
              f"print centre_after pump_src_{CODES[1]} pump_snk_{CODES[1]} pbias_run"]
    # standby: the keeper alone holds pbias
    lines += ["alter ven dc=0", "op", "let pbias_standby = v(x2.pbias)", "print pbias_standby", f"alter ven dc={vdd:.4f}"]
    lines += state(vdd, CENTRE["band"], CENTRE["gain"], CENTRE["vd"], CODES[1], 1) + ["op"]
    lines += ["let centre_reset = @n.x2.n28[ids]", "print centre_reset", "rusage", ".endc"]
    return lines


# Copies and mirrors of the chain: (figure, device, drain node, source node).
# The band cells and pump units are taken at their largest part.
HEADROOM = (
    ("bias_ref_n7",          "x1.n7",           "x1.sense",    "vdd"),
    ("bias_ref_n10",         "x1.n10",          "iref",        "vdd"),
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


def seed_run(seed, vdd):
    """One seed, or the design without mismatch for seed None."""
    tag = "nominal" if seed is None else f"seed{seed:02d}"
    lines = operating_points(vdd)
    if seed is not None:
        lines.insert(0, ".param mismatch=1")
    preamble = () if seed is None else (f".option seed={seed}",)
    log = spice.run(tag, deck_body(lines), preamble=preamble)
    return figures_of(tag, log)


def figures_of(tag, log, names=None):
    names = names or (["vic_top", "vbn_top", "iref", "centre_after", "centre_reset", "pbias_run", "pbias_standby"]
                      + [f"pump_{side}_{code}" for code in CODES for side in ("src", "snk")])
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{tag}: the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


# =============================================================================
# Headroom at ss
# =============================================================================

def ss_header(temperature):
    """The ss corner's header, derived from the tt header that signoff gives."""
    header, _, _ = spice.environment()
    text = header.read_text()
    limits = tomllib.loads((spice.ROOT / "signoff" / "nitclk.limits.toml").read_text())
    corner = next(c for c in limits["corner"] if c["name"] == "ss")
    if "7nm_TT.pm" not in text:
        raise spice.SimulationError(f"{header} does not load the kit's TT models")
    text = text.replace("7nm_TT.pm", "7nm_SS.pm")
    replaced = {}
    for key, value in (("temp", temperature), ("vdd", corner["vdd"]),
                       ("rscale", corner["params"]["rscale"]), ("cscale", corner["params"]["cscale"])):
        pattern = rf"^\.temp\s+\S+$" if key == "temp" else rf"^\.param {key}=\S+$"
        line = f".temp {value}" if key == "temp" else f".param {key}={value}"
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        replaced[key] = count
    if any(count != 1 for count in replaced.values()):
        raise spice.SimulationError(f"the tt header has no single line for {[k for k, c in replaced.items() if c != 1]}")
    return text, corner["vdd"]


def headroom_run(label, temperature):
    text, vdd = ss_header(temperature)
    header = spice.run_folder(f"headroom_{label}") / "header_ss.spice"
    header.write_text(text)
    lines = [".control"] + state(vdd, TOP["band"], TOP["gain"], TOP["vd"], CODES[0], 0, REACH_SS_V) + ["op"]
    lines += headroom_lines() + ["rusage", ".endc"]
    log = spice.run(f"headroom_{label}", deck_body(lines), header=header)
    names = [f"hr_{name}" for name, *_ in HEADROOM] + ["vds_band_cell"]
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


def loop_figures(results, nominal, charge, vdd):
    """Bandwidth and margin of each seed's loop at N = 12 and 19, at both ends of the trimmed gain."""
    high, low = trimmed_gains(vdd)
    by = {}
    for seed, result in results.items():
        for n in CODES:
            ratio = result[f"pump_src_{n}"] / nominal[f"pump_src_{n}"]
            for kvco in (high, low):
                inputs = {"icp_up_a": charge["icp_ua"] * 1e-6 * ratio, "icp_dn_a": charge["icp_dn_ua"] * 1e-6 * ratio,
                          "kvco_hz_v": {m: kvco for m in fit.N_RANGE}, "pole_hz": POLE_HZ,
                          "reset_s": RESET_S, "latency_s": LATENCY_S}
                loop = fit.loops(inputs)[n]
                by[(seed, n, kvco)] = (loop.bandwidth() / (2 * math.pi) / 1e6, loop.phase_margin_deg())
    low_key = min(by, key=lambda k: by[k][0])
    high_key = max(by, key=lambda k: by[k][0])
    margin_key = min(by, key=lambda k: by[k][1])
    return {
        "bandwidth_min_mhz": by[low_key][0], "bandwidth_min_seed": low_key[0], "bandwidth_min_n": low_key[1],
        "bandwidth_max_mhz": by[high_key][0], "bandwidth_max_seed": high_key[0], "bandwidth_max_n": high_key[1],
        "margin_min_deg": by[margin_key][1], "margin_min_seed": margin_key[0], "margin_min_n": margin_key[1],
        "kvco_trim_high_ghz_v": high / 1e9, "kvco_trim_low_ghz_v": low / 1e9,
    }


def bench():
    if os.environ.get("SIGNOFF_CORNER", "") != "tt":
        raise ValueError(f"the mismatch bench is set at tt, and this run is at "
                         f"{os.environ.get('SIGNOFF_CORNER') or 'no corner'}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    tasks = {"nominal": lambda: seed_run(None, vdd), "charge": pump_charge,
             "ss_cold": lambda: headroom_run("ss_cold", -40), "ss_hot": lambda: headroom_run("ss_hot", 125)}
    tasks |= {tag: (lambda point=point, tag=tag: ring_point(tag, *point)) for tag, point in RING_POINTS.items()}
    tasks |= {seed: (lambda seed=seed: seed_run(seed, vdd)) for seed in SEEDS}
    found = spice.parallel(tasks)
    nominal, charge = found["nominal"], found["charge"]
    results = {seed: found[seed] for seed in SEEDS}
    ring = [found[tag] for tag in RING_POINTS]

    figures, lines = {}, []
    for n in CODES:
        values = {seed: r[f"pump_src_{n}"] for seed, r in results.items()}
        seed, deviation = worst(values, nominal[f"pump_src_{n}"])
        figures[f"pump_sigma_code{n}_pct"] = sigma_pct(values.values())
        figures[f"pump_worst_code{n}_pct"] = deviation
        figures[f"pump_worst_code{n}_seed"] = seed
        figures[f"pump_nominal_code{n}_ua"] = nominal[f"pump_src_{n}"] * 1e6

    values = {seed: r["vic_top"] for seed, r in results.items()}
    seed, deviation = worst(values, nominal["vic_top"])
    figures |= {"vic_sigma_band15_pct": sigma_pct(values.values()), "vic_worst_band15_pct": deviation,
                "vic_worst_band15_seed": seed, "vic_nominal_band15_ma": nominal["vic_top"] * 1e3}

    iref = {seed: r["iref"] for seed, r in results.items()}
    figures |= {"iref_sigma_pct": sigma_pct(iref.values()), "iref_nominal_ua": nominal["iref"] * 1e6}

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
                "keeper_step_nominal_mv": 1e3 * (nominal["pbias_standby"] - nominal["pbias_run"])}

    figures |= loop_figures(results, nominal, charge, vdd)
    figures |= {"icp_nominal_up_ua": charge["icp_ua"], "icp_nominal_dn_ua": charge["icp_dn_ua"]}

    for label in ("ss_cold", "ss_hot"):
        for name, value in found[label].items():
            figures[f"{name.replace('hr_', 'headroom_')}_{label}_mv"] = value
    figures["seeds"] = len(SEEDS)

    lines.append("Loop inputs: pump current at code 19 as the loop takes it (model/pump.py, loop_current) in this run, scaled for each seed "
                 "and code by its DC up current against the nominal one; VCO gain from the logic's trim rule "
                 f"(target {run.TRIM_TARGET} counts, and one {GAIN_STEP:.0%} code step under it), because the trim "
                 "calibrates the VCO gain and nothing calibrates the pump current; replica pole, detector reset and "
                 "divider latency from the block bench of the release run at tt (2026-12-21).")
    lines.append("Top of band 15: each seed's vbn at band 15, gain 7, Vd = +0.3 V through the ring's frequency "
                 "against vbn from the vco runs of this run (" +
                 ", ".join(f"{tag} {v:.4f} V {f / 1e9:.3f} GHz" for tag, (v, f) in zip(RING_POINTS, ring)) + ").")
    lines.append("Keeper: pbias in standby, where the keeper alone holds it, less pbias running, band 8, gain 4; "
                 "the wake deck closes the gate line's bypass for the wake cycles to take this step out.")
    lines.append("Headroom: Vds less the saturation voltage in mV at ss, 0.665 V, nominal devices, band 15, gain 7, "
                 f"Vd = +0.3 V, pump code 19 with its outputs at Vd = +{REACH_SS_V} V; vds_band_cell is the band-15 "
                 "cell's Vds in mV, against 4kT/q of 80 mV at -40 C and 137 mV at 125 C.")
    for seed in SEEDS:
        r = results[seed]
        lines.append(f"seed {seed:2d}: iref {r['iref'] * 1e6:6.3f} uA, pump code 19 {r['pump_src_19'] * 1e6:6.2f} uA "
                     f"(sink {r['pump_snk_19'] * 1e6:6.2f}), code 12 {r['pump_src_12'] * 1e6:6.2f} uA, "
                     f"vic band 15 {r['vic_top'] * 1e3:6.4f} mA at vbn {r['vbn_top']:.4f} V "
                     f"({tops[seed][0] / 1e9:.3f} GHz), centre {r['centre_after'] * 1e3:6.4f} mA after RESET "
                     f"and {r['centre_reset'] * 1e3:6.4f} mA in it ({steps[seed]:+.2f}%), "
                     f"pbias {keeper[seed]:+.2f} mV in standby")
    return figures, lines


def main():
    return spice.run_bench(bench)


if __name__ == "__main__":
    sys.exit(main())
