# =============================================================================
# test_wake.py    wake and standby decks' measures on stand-in waveforms
# =============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WAKE = ROOT / "benches" / "wake.sp"
STANDBY = ROOT / "benches" / "standby.sp"
SHOW = ROOT / "tests" / "cases" / "standby_show.txt"

T_WAKE = 1.05e-6
T_HOLD = 64e-9
T_RUN = 24e-9
T_RELEASE = T_WAKE + T_HOLD
GRID = 10e-12

# A device's current in a deck, which the stand-ins replace by a source's
DEVICE = re.compile(r"@[nr]\.[\w.]+\[\w+\]")


# -----------------------------------------------------------------------------
# Wake stand-in
# -----------------------------------------------------------------------------

def pwl(points):
    """A PWL list from (ns after the wake, value) pairs, flat before the first and after the last."""
    return " ".join(f"{T_WAKE + ns * 1e-9:.6e} {value:.6g}" for ns, value in points)


def wake_stand_in(vbp, itail, swing, swing3=None, ring=None, en=True, release=True):
    """The wake deck's nodes from PWL waveforms.

    vbp, itail and swing are (ns, value) pairs from the wake edge. Stages 1
    and 2 hold p at vdd and n at vdd less swing, stage 3 swing3 (default
    swing) with p and n swapped. ring is (start ns after the release, GHz,
    amplitude, and optionally the ns over which the amplitude grows from 0)
    for stage 2 after the release, which otherwise holds.
    """
    swing3 = swing3 or swing
    en_wave = f"(1-settled)*vdd/2*(1+tanh((time-t_wake)/14e-12))" if en else "0"
    rr_wave = "vdd/2*(1+tanh((time-t_wake)/14e-12))"
    if release:
        rr_wave += "*vdd/2*(1-tanh((time-t_release)/14e-12))/vdd"
    held2 = "(vdd-v(w_swing))"
    if ring is None:
        n2 = held2
    else:
        start, ghz, amplitude, *growth = ring
        t0 = f"(t_release+{start}e-9)"
        envelope = f"min(1, (time-{t0})/{growth[0]}e-9)" if growth else "1"
        n2 = (f"(time < {t0} ? {held2} : "
              f"vdd-{amplitude}/2*{envelope}*sin(6.283185307*{ghz}e9*(time-{t0})))")
    points = [f"{T_WAKE - 1e-9 + k * GRID:.6e} {k % 2}m" for k in range(int((T_HOLD + T_RUN + 2e-9) / GRID))]
    grid = "\n+ ".join(" ".join(points[k:k + 16]) for k in range(0, len(points), 16))
    return f"""* wake stand-in
.param vdd=0.7 settled=0 t_corner=25
.param tstandby={T_WAKE} t_hold={T_HOLD} t_run={T_RUN}
.param t_wake={{tstandby}} t_release={{t_wake+t_hold}} t_stop={{t_release+t_run}}
.param step_standby=50n
Vip vdd 0 {{vdd}}
Rload vdd 0 7k
Ben en 0 v = settled*vdd + {en_wave}
Brr ring_rst 0 v = (1-settled)*{rr_wave}
Vw_vbp w_vbp 0 pwl({pwl(vbp)})
Vw_tail w_tail 0 pwl({pwl(itail)})
Vw_swing w_swing 0 pwl({pwl(swing)})
Vw_swing3 w_swing3 0 pwl({pwl(swing3)})
Vw_vref w_vref 0 pwl(0 0.395 {T_WAKE:.6e} 0.395 {T_WAKE + 5e-9:.6e} 0.390)
Vgrid grid 0 pwl(0 0
+ {grid})
Rgrid grid 0 1k
Btail 0 tail i = settled*{itail[-1][1]} + (1-settled)*v(w_tail)
Vtail tail 0 0
.global w_vbp w_swing w_swing3 w_vref
.subckt replica
Bvref vref 0 v = settled*0.390 + (1-settled)*v(w_vref)
.ends replica
.subckt top
Bvbp  vbp 0 v = settled*{vbp[-1][1]} + (1-settled)*v(w_vbp)
Bp1 ring_p1 0 v = vdd
Bn1 ring_n1 0 v = vdd-v(w_swing)
Bp2 ring_p2 0 v = vdd
Bn2 ring_n2 0 v = {n2}
Bp3 ring_p3 0 v = vdd-v(w_swing3)
Bn3 ring_n3 0 v = vdd
Xring replica
.ends top
Xip top
.tran 1n {{t_stop}} 0 {{step_standby}}
"""


def run_deck(tmp_path, deck, stand_in, name):
    """A deck's own .control block on a stand-in, device currents replaced; returns figures and log."""
    text = deck.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control = DEVICE.sub("i(Vtail)", control)
    # the deck's own start of its settled sweep, which the control block reads
    settle = "".join(line + "\n" for line in text.splitlines()
                     if line.startswith((".csparam ", ".param settle_")))
    (tmp_path / f"{name}.sp").write_text(stand_in + settle + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert "Total analysis time" in log or "error:" in log, log[-2000:]
    figures = {name.lower(): float(value) for name, value in
               re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
    return figures, log


def errors(log):
    return re.findall(r"^\s*error:.*$", log, re.MULTILINE | re.IGNORECASE)


# bias settled in 10 to 20 ns, the ring started 3 ns after the release at 3 GHz
FAST_TAIL = [(0, 0.0), (10, 1e-3)]
FAST_SWING = [(0, 0.0), (20, 0.3)]
RING = (3, 3, 0.35)


def wake(tmp_path, vbp=((0, 0.0), (40, 0.2)), itail=FAST_TAIL, swing=FAST_SWING, **options):
    options.setdefault("ring", RING)
    return run_deck(tmp_path, WAKE, wake_stand_in(list(vbp), list(itail), list(swing), **options), "wake_stand_in")


# -----------------------------------------------------------------------------
# Wake figures
# -----------------------------------------------------------------------------

def test_vbp_ramp_sets_the_wake(tmp_path):
    # 0 to 0.2 V in 40 ns: inside 1% from 39.6 ns
    figures, log = wake(tmp_path)
    assert not errors(log)
    assert figures["wake_vbp_ns"] == pytest.approx(39.6, abs=0.02)
    assert figures["wake_us"] * 1e3 == pytest.approx(39.6, abs=0.02)
    assert figures["wake_itail_ns"] == pytest.approx(9.9, abs=0.02)
    assert figures["wake_swing_ns"] == pytest.approx(19.8, abs=0.02)
    assert figures["release_ns"] == pytest.approx(64.0, abs=0.01)


def test_standby_levels(tmp_path):
    # 100 uA into 7 kOhm at 0.7 V; vref 5 mV above its settled level
    figures, log = wake(tmp_path)
    assert not errors(log)
    assert figures["idd_standby_ua"] == pytest.approx(100.0, abs=0.1)
    assert figures["vref_standby_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vbp_settled_v"] * 1e3 == pytest.approx(200.0, abs=0.01)


def test_tail_current_sets_the_wake(tmp_path):
    figures, log = wake(tmp_path, vbp=[(0, 0.0), (10, 0.2)], itail=[(0, 0.0), (50, 1e-3)])
    assert not errors(log)
    assert figures["wake_itail_ns"] == pytest.approx(49.5, abs=0.02)
    assert figures["wake_us"] * 1e3 == pytest.approx(49.5, abs=0.02)


def test_held_swing_sets_the_wake_on_either_sign(tmp_path):
    # stage 3 stands with p below n and settles last
    figures, log = wake(tmp_path, vbp=[(0, 0.0), (10, 0.2)], swing3=[(0, 0.0), (55, 0.3)])
    assert not errors(log)
    assert figures["wake_swing_ns"] == pytest.approx(54.45, abs=0.02)
    assert figures["wake_us"] * 1e3 == pytest.approx(54.45, abs=0.02)
    assert figures["swing_held_mv"] == pytest.approx(300.0, abs=0.1)


def test_overshoot_enters_from_above(tmp_path):
    # 0.24 V at 5 ns, down to 0.2 V at 45 ns: under 0.202 V from 43 ns
    figures, log = wake(tmp_path, vbp=[(0, 0.0), (5, 0.24), (45, 0.2)])
    assert not errors(log)
    assert figures["wake_vbp_ns"] == pytest.approx(43.0, abs=0.02)


def test_ring_start_and_frequency(tmp_path):
    figures, log = wake(tmp_path)
    assert not errors(log)
    assert figures["ring_start_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["freq_end_ghz"] == pytest.approx(3.0, abs=0.003)
    assert figures["swing_run_mv"] == pytest.approx(350.0, abs=1.0)


def test_ring_start_ends_at_half_the_running_swing(tmp_path):
    # amplitude growing over 5 ns from 3 ns: half of it from 5.5 ns, which
    # the last 0.5 ns window below half places at 5.5 ns at most
    figures, log = wake(tmp_path, ring=(3, 3, 0.35, 5))
    assert not errors(log)
    assert 5.0 - 0.01 <= figures["ring_start_ns"] <= 5.5 + 0.01


def test_held_swing_moving_by_0p35_percent_fails(tmp_path):
    figures, log = wake(tmp_path, swing=[(0, 0.0), (20, 0.29895), (56, 0.29895), (64, 0.3)])
    assert errors(log)
    assert "wake_us" not in figures


def test_held_swing_moving_by_0p15_percent_passes(tmp_path):
    figures, log = wake(tmp_path, swing=[(0, 0.0), (20, 0.29955), (56, 0.29955), (64, 0.3)])
    assert not errors(log)
    assert figures["wake_swing_ns"] == pytest.approx(19.8, abs=0.05)


def test_bias_late_at_the_release_fails(tmp_path):
    figures, log = wake(tmp_path, vbp=[(0, 0.0), (70, 0.2)])
    assert errors(log)
    assert "wake_us" not in figures


def test_held_swing_still_moving_fails(tmp_path):
    # 290 to 300 mV over the last 8 ns of the hold
    figures, log = wake(tmp_path, swing=[(0, 0.0), (20, 0.29), (56, 0.29), (64, 0.3)])
    assert errors(log)
    assert "wake_us" not in figures


def test_dead_ring_fails(tmp_path):
    figures, log = wake(tmp_path, ring=None)
    assert errors(log)
    assert "wake_us" not in figures


def test_no_wake_edge_fails(tmp_path):
    figures, log = wake(tmp_path, en=False)
    assert errors(log)
    assert "wake_us" not in figures


def test_ring_held_through_the_run_fails(tmp_path):
    figures, log = wake(tmp_path, release=False)
    assert errors(log)
    assert "wake_us" not in figures


# -----------------------------------------------------------------------------
# Standby figures
# -----------------------------------------------------------------------------

def standby_stand_in(load_ohm, sign=1):
    """The standby deck's nodes: the IP's supply into a resistor, and a device current of 1 uA."""
    return f"""* standby stand-in
.param vdd=0.7
Vip vdd 0 {{vdd}}
Rload vdd {'0' if sign > 0 else 'back'} {load_ohm}
{'' if sign > 0 else 'Vback back 0 1.4'}
.subckt replica
Vvref vref 0 0.39
.ends replica
.subckt top
Xring replica
.ends top
Xip top
Itail 0 tail 1u
Vtail tail 0 0
"""


def test_standby_power(tmp_path):
    # 100 uA at 0.7 V
    figures, log = run_deck(tmp_path, STANDBY, standby_stand_in("7k"), "standby_stand_in")
    assert not errors(log)
    assert figures["standby_ua"] == pytest.approx(100.0, abs=0.01)
    assert figures["standby_mw"] * 1e3 == pytest.approx(70.0, abs=0.01)
    assert figures["c2c_tail_ua"] == pytest.approx(1.0, abs=1e-3)


def test_standby_current_out_of_the_ip_fails(tmp_path):
    # a load returned to 1.4 V drives current back into the supply
    figures, log = run_deck(tmp_path, STANDBY, standby_stand_in("7k", sign=-1), "standby_back")
    assert errors(log)


def test_largest_device_currents():
    from model import run
    currents = run.device_currents(SHOW.read_text())
    assert len(currents) == 8
    assert currents["n.xip.xvic.n15"] * 1e6 == pytest.approx(-19.239, abs=1e-3)
    assert currents["r.xip.xring.x4.r1"] * 1e6 == pytest.approx(5.364, abs=1e-3)
    largest = run.largest_currents(currents, 3)
    assert [name for name, _ in largest] == ["n.xip.xvic.n29", "r.xip.xring.x4.r2", "n.xip.xvic.n15"]
