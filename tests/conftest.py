# =============================================================================
# conftest.py    fixtures that several test files share
# =============================================================================

import pytest


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    """What signoff gives a command bench: an empty header and netlist and a run folder, with one worker."""
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("NITCLK_WORKERS", "1")
    return tmp_path
