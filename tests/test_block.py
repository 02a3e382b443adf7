"""Test block netlist and script settings"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ROW_CELLS = ["atoll_inv_1", "atoll_buf_1", "atoll_tinv_1", "atoll_c2_1", "atoll_c2r_1",
             "atoll_tiehi_1", "atoll_tielo_1"]


def instances(text):
    return re.findall(r"^\s*(atoll_\w+)\s+(\w+)\s*\(", text, re.M)


def test_committed_netlist_is_the_generators_output(tmp_path):
    out = tmp_path / "atoll_block.v"
    run = subprocess.run([sys.executable, "flow/write_block.py", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (ROOT / "flow/atoll_block.v").read_text()


def test_netlist_uses_every_row_cell_with_devices_in_150_instances():
    found = instances((ROOT / "flow/atoll_block.v").read_text())
    assert len(found) >= 150
    assert set(ROW_CELLS) <= {cell for cell, _ in found}


# Script settings
# Each case stops the run before placement; the accepted values are paired with a density that
# the cells overfill, so that the run stops at the utilisation check after accepting them.
BAD = [
    ({"tap_distance": "20.01"}, "setting tap_distance is 20.01, outside 1 to 20.0"),
    ({"tap_distance": "20", "placement_density": "0.50"}, "utilisation 0.572 is above placement_density 0.50"),
    ({"core_rows": "5"}, "setting core_rows is 5, outside 6 to 1000"),
    ({"core_rows": "6", "placement_density": "0.50"}, "is above placement_density 0.50"),
    ({"core_sites": "wide"}, "setting core_sites is 'wide', not an integer"),
    ({"core_sites": "230.5"}, "setting core_sites is '230.5', not an integer"),
    ({"placement_density": "1.01"}, "setting placement_density is 1.01, outside 0.1 to 1.0"),
    ({"placement_density": "0.57"}, "utilisation 0.577 is above placement_density 0.57"),
    ({"route_iterations": "0"}, "setting route_iterations is 0, outside 1 to 200"),
    ({"tap_distance": None}, "setting tap_distance is missing"),
]


def run_with(tmp_path, changes):
    text = (ROOT / "flow/settings.tcl").read_text()
    for name, value in changes.items():
        pattern = rf"^set {name} .*$"
        assert re.search(pattern, text, re.M), name
        text = re.sub(pattern, "" if value is None else f"set {name} {value}", text, flags=re.M)
    settings = tmp_path / "settings.tcl"
    settings.write_text(text)
    environment = dict(os.environ, ATOLL_SETTINGS=str(settings), ATOLL_OUT=str(tmp_path / "out"))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "flow/block.tcl"]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("changes, message", BAD, ids=[str(changes) for changes, _ in BAD])
def test_bad_setting_stops_the_run_before_placement(tmp_path, changes, message):
    assert shutil.which("openroad"), "openroad is not on PATH"
    run = run_with(tmp_path, changes)
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert "==== block: placement" not in run.stdout
    assert not (tmp_path / "out/atoll_block.odb").exists()


def test_missing_settings_file_stops_the_run(tmp_path):
    environment = dict(os.environ, ATOLL_SETTINGS=str(tmp_path / "none.tcl"), ATOLL_OUT=str(tmp_path / "out"))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "flow/block.tcl"], cwd=ROOT,
                         env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert f"cannot read the settings {tmp_path / 'none.tcl'}" in run.stdout + run.stderr
    assert "==== block: read" not in run.stdout
