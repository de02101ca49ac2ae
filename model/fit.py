# =============================================================================
# fit.py    loop of each N from one corner's block figures
# =============================================================================

import math
import os
from collections.abc import Mapping

from model.loop import Loop

F_REF       = 250e6
N_RANGE     = range(12, 20)
PUMP_CODE   = 19            # code of model/pump.py's loop_current, icp_up and icp_dn
FILTER_R    = 4.7e3
FILTER_C1   = 24e-12
# 1.0 pF across the filter and the 0.2 pF common-mode capacitors of both
# sides in series, which add 0.1 pF differentially.
FILTER_C2   = 1.1e-12

INPUTS = {
    "icp_up_a":   "pump current near lock, divided edge late, charge per cycle per second of offset, code 19 (A)",
    "icp_dn_a":   "pump current near lock, divided edge early, charge per cycle per second of offset, code 19 (A)",
    "kvco_hz_v":  "VCO gain of each N's calibrated band after trim (Hz/V)",
    "pole_hz":    "replica pole (Hz)",
    "reset_s":    "detector reset pulse (s)",
    "latency_s":  "divider latency (s)",
}


# =============================================================================
# Inputs
# =============================================================================

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def corner_scales(environ=os.environ):
    """rscale and cscale of the corner, as the sign-off tool sets them."""
    scales = []
    for name in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE"):
        if name not in environ:
            raise ValueError(f"{name} is not set: run under the sign-off tool or set it")
        try:
            value = float(environ[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {environ[name]!r}") from None
        scales.append(_positive(name, value))
    return tuple(scales)


def _checked(figures):
    if not isinstance(figures, Mapping):
        raise ValueError("block figures must be a mapping of name to value")
    missing = [name for name in INPUTS if name not in figures]
    if missing:
        raise ValueError("missing block figures: " + ", ".join(f"{name} ({INPUTS[name]})" for name in missing))
    checked = {name: _positive(name, figures[name]) for name in INPUTS if name != "kvco_hz_v"}

    # JSON keys come as strings
    gains = figures["kvco_hz_v"]
    if not isinstance(gains, Mapping):
        raise ValueError("kvco_hz_v must map N to the VCO gain")
    gains = {int(n): value for n, value in gains.items()}
    absent = [n for n in N_RANGE if n not in gains]
    if absent:
        raise ValueError(f"kvco_hz_v has no gain for N = {', '.join(map(str, absent))}")
    checked["kvco_hz_v"] = {n: _positive(f"kvco_hz_v[{n}]", gains[n]) for n in N_RANGE}
    return checked


# =============================================================================
# Loops and rows
# =============================================================================

def loops(figures, environ=os.environ):
    """The linear loop of every N from 12 to 19 with its calibrated gain and pump code."""
    values = _checked(figures)
    rscale, cscale = corner_scales(environ)
    unit = (values["icp_up_a"] + values["icp_dn_a"]) / 2 / PUMP_CODE
    return {n: Loop(icp=unit * n,
                    r=FILTER_R * rscale,
                    c1=FILTER_C1 * cscale,
                    c2=FILTER_C2 * cscale,
                    kvco=values["kvco_hz_v"][n],
                    n=n,
                    pole_hz=values["pole_hz"],
                    t_ref=1 / F_REF,
                    latency=values["latency_s"],
                    detector_delay=values["reset_s"])
            for n in N_RANGE}


def table(figures, environ=os.environ):
    """Bandwidth (MHz) and phase margin (degrees) of each N."""
    return {n: (loop.bandwidth() / (2 * math.pi) / 1e6, loop.phase_margin_deg())
            for n, loop in loops(figures, environ).items()}


def rows(figures, environ=os.environ):
    """Worst bandwidth and margin over N, with the N that sets each."""
    by_n = table(figures, environ)
    low = min(by_n, key=lambda n: by_n[n][0])
    high = max(by_n, key=lambda n: by_n[n][0])
    margin = min(by_n, key=lambda n: by_n[n][1])
    return {"bw_min_mhz": by_n[low][0], "bw_min_n": low,
            "bw_max_mhz": by_n[high][0], "bw_max_n": high,
            "pm_min_deg": by_n[margin][1], "pm_min_n": margin}


# =============================================================================
# Loop of the transistor check
# =============================================================================

# The pole bench drives the VIC input through the filter's 4.7 kOhm on each
# side, so its phase lag holds that RC as well as the replica's pole. The lag
# of the same bench driven directly is the pole, and the difference is
# 2 R Cin, where Cin is the VIC's differential input capacitance. In the loop
# Cin sits across the filter and adds to C2.
POLE_BENCH_R = 4.7e3


def pole_and_input(tau_filtered, tau_direct, rscale):
    """Replica pole (Hz) and VIC input capacitance (F) from the pole bench's two lags (s)."""
    _positive("tau_direct", tau_direct)
    _positive("tau_filtered", tau_filtered)
    _positive("rscale", rscale)
    if tau_filtered <= tau_direct:
        raise ValueError(f"the lag through the filter's resistors ({tau_filtered * 1e12:.1f} ps) "
                         f"is not longer than the direct one ({tau_direct * 1e12:.1f} ps)")
    return 1 / (2 * math.pi * tau_direct), (tau_filtered - tau_direct) / (2 * POLE_BENCH_R * rscale)


def check_loop(values, n, environ=os.environ):
    """The linear loop of the transistor check at N from the loop bench's fit
    (icp, kvco, pole_hz, cin, latency, delay); icp is the current at pump code N."""
    rscale, cscale = corner_scales(environ)
    return Loop(icp=_positive("icp", values["icp"]),
                r=FILTER_R * rscale,
                c1=FILTER_C1 * cscale,
                c2=FILTER_C2 * cscale + values["cin"],
                kvco=_positive("kvco", values["kvco"]),
                n=n,
                pole_hz=_positive("pole_hz", values["pole_hz"]),
                t_ref=1 / F_REF,
                latency=_positive("latency", values["latency"]),
                detector_delay=_positive("delay", values["delay"]))
