"""Disable arcs as OpenSTA times them"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib/atoll_tt_3p30V_25C.lib"
CASE = ROOT / "tests/cases/disable_timing/tinv.v"
BLOCK = ROOT / "build/block/atoll_block.odb"
NETLIST = ROOT / "flow/atoll_block.v"
RULES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
TIMEOUT = 300

SENSE_SCRIPT = """\
set sta_preset_clear_arcs_enabled 1
read_liberty {lib}
read_verilog {verilog}
link_design tinv_disable
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.5 [all_inputs]
set_load 0.015 [get_ports Y]
puts "==== edges"
report_edges -from [get_pins drive/EN] -to [get_pins drive/Y]
puts "==== arcs"
report_dcalc -from [get_pins drive/EN] -to [get_pins drive/Y] -digits 4
puts "==== fall_from"
report_checks -fall_from [get_ports EN] -to [get_ports Y] -group_path_count 10 -endpoint_path_count 10 -digits 4
puts "==== rise_from"
report_checks -rise_from [get_ports EN] -to [get_ports Y] -group_path_count 10 -endpoint_path_count 10 -digits 4
puts "==== end"
"""

# The block carries the LEF it was routed with; its wires are extracted with the kit's OpenRCX rules.
SLEW_SCRIPT = """\
set sta_preset_clear_arcs_enabled 1
read_db {odb}
read_liberty {lib}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
puts "==== violators"
report_check_types -max_slew -violators
puts "==== worst"
report_check_types -max_slew -verbose
puts "==== bus"
foreach pin {{{pins}}} {{ report_slews [get_pins $pin] }}
puts "==== end"
"""


def run_tool(command, script, tmp_path):
    """Run an OpenSTA or OpenROAD script; return its sections by the ==== lines it prints."""
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    path = tmp_path / "run.tcl"
    path.write_text(script)
    print(f"running {' '.join(command)} {path}", flush=True)
    done = subprocess.run([*command, str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=TIMEOUT)
    out = done.stdout + done.stderr
    print(out)
    assert done.returncode == 0, f"{command[0]} stopped with exit status {done.returncode}"
    assert "==== end" in out, f"{command[0]} did not finish the script"
    parts = re.split(r"^==== (\S+)$", out, flags=re.M)
    return {name: text for name, text in zip(parts[1::2], parts[2::2])}


# Sense of the arcs from EN

def edges(text):
    """{arc type: {(EN edge, Y transition)}} from report_edges."""
    found, kind = {}, None
    for line in text.splitlines():
        head = re.fullmatch(r"EN -> Y (tristate \w+)", line.strip())
        edge = re.fullmatch(r"([v^]) -> ([01Z]{2}) \S+", line.strip())
        if head:
            kind = head.group(1)
            found[kind] = set()
        elif edge and kind:
            found[kind].add(edge.groups())
        elif line.strip():
            raise AssertionError(f"report_edges printed a line the test does not read: {line!r}")
    return found


def arc_delays(text):
    """{(EN edge, Y transition): (arc type, sense, delay)} from report_dcalc."""
    found = {}
    for block in re.split(r"^Library: ", text, flags=re.M)[1:]:
        sense = re.search(r"^Arc sense: (\w+)$", block, re.M)
        kind = re.search(r"^Arc type: (.+)$", block, re.M)
        assert sense and kind, f"report_dcalc printed an arc without its sense or type:\n{block}"
        for edge, transition, body in re.findall(r"^EN ([v^]) -> Y ([01Z]{2})$(.*?)(?=^EN |\Z)", block, re.M | re.S):
            delay = re.search(r"^Delay = (\d+\.\d+)$", body, re.M)
            assert delay, f"report_dcalc gave no delay for EN {edge} -> Y {transition}"
            found[edge, transition] = (kind.group(1), sense.group(1), float(delay.group(1)))
    return found


def paths(text):
    """(Y's edge, the cell's delay) of each path that report_checks printed."""
    if "No paths found." in text:
        return []
    found = re.findall(r"^\s+(\d+\.\d+)\s+\d+\.\d+ ([v^]) drive/Y \(atoll_tinv_1\)$", text, re.M)
    count = len(re.findall(r"^Startpoint: EN ", text, re.M))
    assert count == len(found), f"report_checks printed {count} paths and the test read {len(found)} cell delays"
    return sorted((edge, float(delay)) for delay, edge in found)


@pytest.fixture(scope="module")
def sense_run(tmp_path_factory):
    assert TYPICAL.is_file(), f"no {TYPICAL}"
    assert CASE.is_file(), f"no {CASE}"
    tmp_path = tmp_path_factory.mktemp("sense")
    return run_tool(["sta", "-no_init", "-no_splash", "-exit"], SENSE_SCRIPT.format(lib=TYPICAL, verilog=CASE), tmp_path)


def test_disable_arcs_are_from_en_falling_and_enable_arcs_from_en_rising(sense_run):
    assert edges(sense_run["edges"]) == {"tristate disable": {("v", "0Z"), ("v", "1Z")},
                                         "tristate enable": {("^", "Z1"), ("^", "Z0")}}
    found = arc_delays(sense_run["arcs"])
    assert {key: value[:2] for key, value in found.items()} == {
        ("v", "0Z"): ("tristate disable", "negative_unate"), ("v", "1Z"): ("tristate disable", "negative_unate"),
        ("^", "Z1"): ("tristate enable", "positive_unate"), ("^", "Z0"): ("tristate enable", "positive_unate")}


def test_en_falling_times_the_disable_and_en_rising_only_the_enable(sense_run):
    delay = {(kind, transition): value for (_, transition), (kind, _, value) in arc_delays(sense_run["arcs"]).items()}
    falling, rising = paths(sense_run["fall_from"]), paths(sense_run["rise_from"])
    print(f"paths from EN falling: {falling}; from EN rising: {rising}")

    # Y rises as it leaves 0 for Z and falls as it leaves 1
    disable = sorted([("^", delay["tristate disable", "0Z"]), ("v", delay["tristate disable", "1Z"])])
    enable = sorted([("^", delay["tristate enable", "Z1"]), ("v", delay["tristate enable", "Z0"])])
    assert falling, "report_checks -fall_from EN found no path"
    assert falling == disable, f"the paths from EN falling are not the disable arcs {disable}"
    assert rising == enable, f"the paths from EN rising are not the enable arcs {enable} alone"


# Slew on the routed block's bus nets

def bus_pins(text):
    """Every instance pin on a net that an atoll_tinv_1 drives, as inst/PIN."""
    connections = []
    for cell, name, body in re.findall(r"^\s*(atoll_\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        connections += [(cell, name, pin, net) for pin, net in re.findall(r"\.(\w+)\((\w+)\)", body)]
    nets = {net for cell, _, pin, net in connections if cell == "atoll_tinv_1" and pin == "Y"}
    return nets, sorted(f"{name}/{pin}" for _, name, pin, net in connections if net in nets)


def violators(text):
    """(pin, limit, slew) of each max-slew violation that report_check_types listed."""
    found = []
    for line in text.splitlines():
        row = re.fullmatch(r"(\S+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(-?\d+\.\d+) \((VIOLATED|MET)\)", line.strip())
        if row:
            found.append((row.group(1), float(row.group(2)), float(row.group(3))))
        elif line.strip() not in ("", "max slew") and not re.fullmatch(r"Pin\s+Limit\s+Slew\s+Slack|-+", line.strip()):
            raise AssertionError(f"report_check_types printed a line the test does not read: {line!r}")
    return found


def test_no_bus_net_of_the_routed_block_violates_max_slew(tmp_path):
    for path in (BLOCK, TYPICAL, NETLIST, RULES):
        assert path.is_file(), f"no {path}"
    nets, pins = bus_pins(NETLIST.read_text())
    assert len(nets) == 3 and len(pins) == 15, f"the block's bus nets are {sorted(nets)} with pins {pins}"
    script = SLEW_SCRIPT.format(odb=BLOCK, lib=TYPICAL, rules=RULES, spef=tmp_path / "atoll_block.spef", pins=" ".join(pins))
    sections = run_tool(["openroad", "-exit", "-no_init", "-no_splash"], script, tmp_path)

    # Check that the worst pin was reported, so that an empty list of violators means none
    worst = re.search(r"^Pin (\S+) [v^]\nmax slew\s+(\d+\.\d+)\nslew\s+(\d+\.\d+)\n-+\nSlack\s+(-?\d+\.\d+) \((MET|VIOLATED)\)",
                      sections["worst"], re.M)
    assert worst, "report_check_types -verbose printed no worst max-slew pin"
    limit = float(worst.group(2))

    # Read each bus pin's largest slew
    slews = {}
    for line in sections["bus"].strip().splitlines():
        row = re.fullmatch(r"(\S+) \^ \d+\.\d+:(\d+\.\d+) v \d+\.\d+:(\d+\.\d+)", line.strip())
        assert row, f"report_slews printed a line the test does not read: {line!r}"
        slews[row.group(1)] = max(float(row.group(2)), float(row.group(3)))
    assert sorted(slews) == pins
    print(f"worst max-slew pin {worst.group(1)}: {worst.group(3)} ns against {limit} ns; "
          f"largest bus slew {max(slews.values()):.2f} ns on {max(slews, key=slews.get)}")

    on_bus = [row for row in violators(sections["violators"]) if row[0] in pins]
    assert not on_bus, f"max-slew violations on bus nets: {on_bus}"
    assert max(slews.values()) <= limit
