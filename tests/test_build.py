"""Build driver"""

import os
import subprocess
import sys
from pathlib import Path

from atoll.layout import build

ROOT = Path(__file__).resolve().parents[1]


def test_same_schematic_gives_byte_identical_gds_under_two_hash_seeds(tmp_path):
    runs = []
    for seed in ("1", "2"):
        out = tmp_path / f"seed{seed}"
        environment = dict(os.environ, PYTHONHASHSEED=seed)
        command = [sys.executable, "-m", "atoll.layout.build", "atoll_inv_1", "atoll_buf_1", "--jobs", "1",
                   "--gds-dir", str(out), "--lef", str(out / "atoll.lef")]
        runs.append((out, subprocess.Popen(command, cwd=ROOT, env=environment,
                                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
    for out, process in runs:
        output, _ = process.communicate(timeout=120)
        assert process.returncode == 0, output
    # The inverter's routing once depended on the order of a set, which the hash seed changes
    for cell in ("atoll_inv_1", "atoll_buf_1"):
        first, second = [(out / f"{cell}.gds").read_bytes() for out, _ in runs]
        assert len(first) > 0
        assert first == second, cell


def test_build_reports_a_failing_cell_by_name(tmp_path, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    schematic = cells / "atoll_inv_1.spice"
    schematic.write_text("* atoll_inv_1: inverter\n"
                         ".subckt atoll_inv_1 A Y VDD VSS\n"
                         "XMN0 Y A VSS\n"
                         ".ends atoll_inv_1\n")
    status = build.main(["atoll_inv_1", "--jobs", "1", "--cells-dir", str(cells),
                         "--gds-dir", str(tmp_path / "gds"), "--lef", str(tmp_path / "atoll.lef")])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines == [
        "building 1 cells on 1 processes",
        f"  atoll_inv_1: FAILED: SchematicError: {schematic}:3: a transistor needs drain, gate, source, body and model",
        "build failed for atoll_inv_1",
    ]
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "atoll.lef").exists()
