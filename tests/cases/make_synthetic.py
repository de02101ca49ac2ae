#!/usr/bin/env python3
# =============================================================================
# make_synthetic.py    synthetic oscillator table from the frequency plan
# =============================================================================

import json
import sys
from pathlib import Path

# -----------------------------------------------------------------------------
# First-cut frequency plan at tt
# -----------------------------------------------------------------------------

# Band 9 sits at the 4.685 GHz that the preset band gave on the first
# transistor oscillator, so the ladder of 250 MHz steps spans 2.4 to 6.2 GHz.
PRESET_BAND    = 9
PRESET_FREQ    = 4.685e9
BAND_STEP      = 250e6
BANDS          = 16

KVCO_NOMINAL   = 2.15e9
GAIN_LOW       = 0.72
GAIN_HIGH      = 1.40
GAIN_CODES     = 8

LINEAR_LIMIT   = 0.25
VD_GRID        = [round(-0.40 + 0.05 * k, 2) for k in range(17)]

VDD            = 0.7
VCAL           = VDD * 10 / 28

LOOP = {
    "icp_unit":    30e-6 / 8,
    "r":           4.7e3,
    "c1":          24e-12,
    "c2":          1.0e-12,
    "pole_hz":     100e6,
    "latency_s":   58e-12,
    "pfd_reset_s": 50e-12,
}

GENERATOR = ("synthetic table from the first-cut frequency plan, not from a transistor run, "
             "made by tests/cases/make_synthetic.py")


def gain_hz_per_volt(code):
    ratio = (GAIN_HIGH / GAIN_LOW) ** (1 / (GAIN_CODES - 1))
    return KVCO_NOMINAL * GAIN_LOW * ratio ** code


def frequency(band, code, vd):
    centre = PRESET_FREQ + (band - PRESET_BAND) * BAND_STEP
    return centre + gain_hz_per_volt(code) * max(-LINEAR_LIMIT, min(LINEAR_LIMIT, vd))


def table():
    return {
        "generator": GENERATOR,
        "run":       "synthetic",
        "corner":    "tt",
        "vdd":       VDD,
        "vd":        VD_GRID,
        "freq_hz":   [[[round(frequency(band, code, vd), 1) for vd in VD_GRID]
                       for code in range(GAIN_CODES)] for band in range(BANDS)],
        "vcal":      round(VCAL, 6),
        "loop":      LOOP,
    }


def write(path):
    # the generator key goes on the first line so that the file says what it is
    data = table()
    body = json.dumps({key: value for key, value in data.items() if key != "generator"})
    text = '{"generator": ' + json.dumps(data["generator"]) + ",\n " + body[1:] + "\n"
    Path(path).write_text(text)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("oscillator_synthetic.json")
    write(target)
