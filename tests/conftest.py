import pytest


@pytest.fixture
def signoff_settings(monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path
