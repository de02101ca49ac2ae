# =============================================================================
# test_wake.py    wake deck's measure on stand-in waveforms
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "wake.sp"


# stand-in for the bias chain: en from a PWL, the probe current from a PWL
# current source, a 10 uA supply load, and pfilt inside an x22 instance
STAND_IN = """* wake measure stand-in
.param vdd=0.7 tsettle=1u tstandby=10u tafter=3u
Vlog vlog 0 {{vdd}}
Ven  en   0 pwl(0 {{vdd}} 1u {{vdd}} 1.0001u 0 11u 0 {edge} {{vdd}})
Vhold  phold 0 0.4
Vprobe phold ptail 0
Iprobe ptail 0 pwl({current})
Vvic vddvic 0 {{vdd}}
Rvic vddvic 0 70k
.subckt stub
Rtop vdd0 pfilt 1k
Rbot pfilt 0 1k
Vref vdd0 0 0.6
.ends stub
X22 stub
"""


def run_measure(tmp_path, current, edge="11.0001u"):
    """The deck's own .tran and .control block on the stand-in; returns figures and log."""
    text = DECK.read_text()
    tran = re.search(r"^\.tran .*$", text, re.MULTILINE).group(0)
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = STAND_IN.format(current=current, edge=edge) + tran + "\n" + control + "\n.end\n"
    (tmp_path / "wake_stand_in.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "wake_stand_in.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    figures = {name.lower(): float(value) for name, value in
               re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
    return figures, log


def errors(log):
    return re.findall(r"^\s*error:.*$", log, re.MULTILINE | re.IGNORECASE)


def test_ramp_from_below_enters_at_99_percent(tmp_path):
    # 1 mA, off in standby, then a 100 ns ramp back: the band is entered at 99 ns
    figures, log = run_measure(tmp_path, "0 1m 1u 1m 1.0001u 0 11.0001u 0 11.1001u 1m 14u 1m")
    assert not errors(log)
    assert figures["wake_us"] == pytest.approx(0.099, abs=0.001)
    assert figures["itail_before_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["vic_standby_ua"] == pytest.approx(10.0, rel=1e-2)


def test_overshoot_enters_from_above(tmp_path):
    # back at 1.2 mA at once, then down to 1 mA over 200 ns: below 1.01 mA at 190 ns
    figures, log = run_measure(tmp_path, "0 1m 1u 1m 1.0001u 0 11.0001u 0 11.0002u 1.2m 11.2002u 1m 14u 1m")
    assert not errors(log)
    assert figures["wake_us"] == pytest.approx(0.1901, abs=0.001)


def test_late_exit_from_the_band_counts(tmp_path):
    # inside at 50 ns, out again from 300 to 400 ns: the last entry counts
    figures, log = run_measure(tmp_path, "0 1m 1u 1m 1.0001u 0 11.0001u 0 11.0501u 1m 11.3001u 1m "
                                         "11.3101u 0.9m 11.4001u 0.9m 11.4101u 1m 14u 1m")
    assert not errors(log)
    assert figures["wake_us"] == pytest.approx(0.409, abs=0.002)


def test_no_return_fails(tmp_path):
    figures, log = run_measure(tmp_path, "0 1m 1u 1m 1.0001u 0 11.0001u 0 14u 0.5m")
    assert errors(log)
    assert "wake_us" not in figures


def test_current_left_on_in_standby_fails(tmp_path):
    figures, log = run_measure(tmp_path, "0 1m 14u 1m")
    assert errors(log)
    assert "wake_us" not in figures


def test_missing_wake_edge_fails(tmp_path):
    figures, log = run_measure(tmp_path, "0 1m 1u 1m 1.0001u 0 11.0001u 0 11.1001u 1m 14u 1m", edge="20u")
    assert errors(log)
    assert "wake_us" not in figures
