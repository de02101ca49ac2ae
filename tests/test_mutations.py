# =============================================================================
# test_mutations.py    budget tests fail on deliberately broken copies
# =============================================================================

import contextlib
import importlib
import inspect
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mutations"
sys.path.insert(0, str(Path(__file__).resolve().parent))

import test_budget  # noqa: E402

# patch, and the checks of tests/test_budget.py that it must fail
MUTATIONS = {
    "budget_probe_in_chain": ("test_bias_chain_leaves_out_the_bench_elements",
                              "test_bias_chain_scales_its_own_flicker_alone"),
    "budget_edge_sampled_doubled": ("test_edge_of_white_noise_over_a_known_bandwidth",),
    "budget_pump_doubled": ("test_pump_white_scales_with_duty_and_flicker_with_its_square",),
    "budget_replica_doubled": ("test_replica_line_is_the_gain_squared_over_the_offset_squared",),
    "budget_chain_flicker_unscaled": ("test_bias_chain_scales_its_own_flicker_alone",
                                      "test_flicker_scale_moves_every_flicker_part_and_nothing_else"),
}


# =============================================================================
# Patched copies
# =============================================================================

def patched_copy(tmp_path, name):
    """A copy of model/ with one patch of tests/cases/mutations applied, exactly, without fuzz."""
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "model", copy / "model", ignore=shutil.ignore_patterns("__pycache__"))
    before = {path.name: path.read_text() for path in (copy / "model").glob("*.py")}
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-d", str(copy),
                           "-i", str(CASES / f"{name}.patch")], capture_output=True, text=True)
    assert done.returncode == 0, f"{name}.patch does not apply:\n{done.stdout}{done.stderr}"
    changed = [path.name for path in (copy / "model").glob("*.py") if path.read_text() != before[path.name]]
    assert changed, f"{name}.patch changed nothing"
    return copy


@contextlib.contextmanager
def imported(copy):
    """model.budget and model.noise of the copy, with the project's own modules put back afterwards."""
    def ours(module):
        return module == "model" or module.startswith("model.")

    saved = {module: sys.modules.pop(module) for module in [m for m in sys.modules if ours(m)]}
    path = list(sys.path)
    sys.path.insert(0, str(copy))
    try:
        modules = {"budget": importlib.import_module("model.budget"), "noise": importlib.import_module("model.noise")}
        for module in modules.values():
            assert Path(module.__file__).resolve().is_relative_to(copy.resolve())
        yield modules
    finally:
        for module in [m for m in sys.modules if ours(m)]:
            del sys.modules[module]
        sys.modules.update(saved)
        sys.path[:] = path


def run_check(check, modules):
    arguments = {name: modules[name] for name in inspect.signature(check).parameters if name in modules}
    assert arguments, f"{check.__name__} takes no module, so it cannot see a patched copy"
    if "scale" in inspect.signature(check).parameters:
        for scale in (0.1, 10):
            check(scale, **arguments)
    else:
        check(**arguments)


# =============================================================================
# Every mutation fails its checks
# =============================================================================

def test_every_patch_is_marked_and_listed():
    patches = sorted(path.stem for path in CASES.glob("*.patch"))
    assert patches == sorted(MUTATIONS)
    for name in patches:
        assert (CASES / f"{name}.patch").read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_checks_pass_on_the_project(name):
    for check in MUTATIONS[name]:
        run_check(getattr(test_budget, check), {"budget": test_budget.budget, "noise": test_budget.noise})


@pytest.mark.parametrize("name, check", [(name, check) for name, checks in sorted(MUTATIONS.items())
                                         for check in checks])
def test_mutation_fails_its_check(tmp_path, name, check):
    with imported(patched_copy(tmp_path, name)) as modules:
        with pytest.raises(AssertionError):
            run_check(getattr(test_budget, check), modules)
