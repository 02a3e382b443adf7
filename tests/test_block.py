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


# Routed netlist in Icarus
def test_routed_netlist_with_fillers_and_taps_compiles_in_icarus(tmp_path):
    netlist = ROOT / "build/block/atoll_block_routed.v"
    models = ROOT / "verilog/atoll.v"
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert netlist.is_file(), f"no {netlist}: run make block first"
    assert models.is_file(), f"no {models}"
    counts = {}
    for cell, _ in instances(netlist.read_text()):
        counts[cell] = counts.get(cell, 0) + 1
    print("routed netlist instances:", dict(sorted(counts.items())))
    assert set(ROW_CELLS) | {"atoll_tap_1", "atoll_fill_1", "atoll_fill_2", "atoll_fill_4"} <= set(counts)

    command = ["iverilog", "-g2012", "-gspecify", "-s", "atoll_block", "-o", str(tmp_path / "block.vvp"),
               str(models), str(netlist)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    output = (run.stdout + run.stderr).strip()
    print(f"iverilog exit {run.returncode}", *output.splitlines()[:5], *output.splitlines()[-6:], sep="\n")
    assert run.returncode == 0 and not output, output[-3000:]


# Routed netlist check of the block script
def check_netlist(tmp_path, netlist):
    script = tmp_path / "check.tcl"
    script.write_text("\n".join([
        f'read_db "{ROOT / "build/block/atoll_block.odb"}"',
        f'source "{ROOT / "flow/netlist.tcl"}"',
        f'if {{[catch {{check_routed_netlist "{netlist}"}} message]}} {{',
        '    puts "netlist: error: $message"',
        "    exit 1",
        "}",
        'puts "netlist: agrees"',
        "",
    ]))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True,
                         text=True, timeout=120)
    print(run.stdout[-1500:], run.stderr[-1500:])
    return run.returncode, run.stdout


def routed_copy(tmp_path, change):
    netlist = ROOT / "build/block/atoll_block_routed.v"
    assert netlist.is_file(), f"no {netlist}: run make block first"
    lines = netlist.read_text().splitlines(keepends=True)
    at = next(number for number, line in enumerate(lines) if line.lstrip().startswith("atoll_fill_1 "))
    lines = change(lines, at)
    path = tmp_path / "routed.v"
    path.write_text("".join(lines))
    return path


def test_routed_netlist_check_passes_the_built_netlist(tmp_path):
    assert shutil.which("openroad"), "openroad is not on PATH"
    code, out = check_netlist(tmp_path, routed_copy(tmp_path, lambda lines, at: lines))
    assert code == 0 and "netlist: agrees" in out
    assert re.search(r"^block: routed netlist holds \d+ instances of atoll_fill_1$", out, re.M)


@pytest.mark.parametrize("change, message", [
    (lambda lines, at: lines[:at] + lines[at + 1:], r"has (\d+) instances of atoll_fill_1, the block (\d+)"),
    (lambda lines, at: lines[:at + 1] + lines[at:], r"has (\d+) instances of atoll_fill_1, the block (\d+)"),
], ids=["one filler fewer", "one filler more"])
def test_routed_netlist_check_fails_a_filler_count_either_way(tmp_path, change, message):
    code, out = check_netlist(tmp_path, routed_copy(tmp_path, change))
    found = re.search(message, out)
    assert code != 0 and found, out
    assert abs(int(found.group(1)) - int(found.group(2))) == 1


def test_routed_netlist_check_fails_a_missing_netlist(tmp_path):
    code, out = check_netlist(tmp_path, tmp_path / "none.v")
    assert code != 0 and f"netlist: error: cannot read the netlist {tmp_path / 'none.v'}" in out
