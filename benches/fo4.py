"""Fanout-of-4 inverter delay and its wiring share"""

import argparse
import collections
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("A", "Y", "VDD", "VSS")
TIMEOUT = 300

# Input ramp and run length
START = 1e-9
RAMP = 0.1e-9
HALF_PERIOD = 2e-9
STOP = START + 2 * HALF_PERIOD
STEP = 1e-12
MAX_STEP = 5e-12

# Measures of the measured stage, as ngspice prints them
MEASURES = ("input_first", "input_second", "output_rise", "output_fall")
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"too (few|many) parameters for subcircuit|unknown subckt|could not find|no such", re.I | re.M)
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!|^\s*error:\s*measure\s+(\w+)", re.I | re.M)
WIRING = re.compile(r"(?i)cw\d+")

Delays = collections.namedtuple("Delays", "rise fall mean")


class Fo4Error(Exception):
    pass


# Read the cell

def subckt_ports(text, cell):
    """The cell's ports in upper case, in the order of its .subckt line."""
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not header:
        found = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        raise Fo4Error(f"the netlist holds no subcircuit {cell}" + (f", only {', '.join(found)}" if found else ""))
    ports = [port.upper() for port in header.group(1).split() if "=" not in port]
    if sorted(ports) != sorted(PORTS):
        raise Fo4Error(f"{cell} has ports {' '.join(ports)}; the chain needs exactly {' '.join(PORTS)}")
    return ports


def only_cell(text):
    found = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise Fo4Error(f"the netlist holds {len(found)} subcircuits, so name the cell with --cell")
    return found[0]


def without_wiring(text):
    """The netlist less every wiring capacitor Cw<n>, with any continuation lines of one."""
    kept, dropping, count = [], False, 0
    for line in text.split("\n"):
        if line.startswith("+") and dropping:
            continue
        words = line.split()
        dropping = bool(words) and WIRING.fullmatch(words[0]) is not None
        count += dropping
        if not dropping:
            kept.append(line)
    return "\n".join(kept), count


# Write the deck

def chain(cell, ports):
    """Instances of the chain. The measured stage drives node output from node input.

    A ramp drives the shaping stage, whose load is four copies: the driving stage and three
    side copies. The driving stage also sees four copies: the measured stage and three side
    copies, each loaded by four more. The measured stage drives four copies, each loaded by
    four more, so its input slew and its load both come from a fanout-of-4 chain.
    """
    lines = []

    def place(name, a, y):
        nodes = {"A": a, "Y": y, "VDD": "vdd", "VSS": "vss"}
        lines.append(f"x{name} {' '.join(nodes[port] for port in ports)} {cell}")

    # Shape the ramp
    place("shape", "ramp", "shaped")
    for k in range(3):
        place(f"shapeside{k}", "shaped", f"shapeside{k}")

    # Drive the measured stage
    place("drive", "shaped", "input")
    for k in range(3):
        place(f"driveside{k}", "input", f"driveside{k}")
        for j in range(4):
            place(f"drivefar{k}_{j}", f"driveside{k}", f"drivefar{k}_{j}")

    # Load the measured stage
    place("measured", "input", "output")
    for k in range(4):
        place(f"load{k}", "output", f"load{k}")
        for j in range(4):
            place(f"far{k}_{j}", f"load{k}", f"far{k}_{j}")
    return lines


def deck(netlist, cell, ports, vdd, header, wiring):
    half = vdd / 2
    ramp = (f"pwl(0 0 {START:.6g} 0 {START + RAMP:.6g} {vdd:g} {START + HALF_PERIOD:.6g} {vdd:g} "
            f"{START + HALF_PERIOD + RAMP:.6g} 0)")
    lines = [f"* Fanout-of-4 chain of {cell} {'with' if wiring else 'without'} its wiring capacitors", *header,
             f'.include "{Path(netlist).resolve()}"', f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", f"vramp ramp 0 {ramp}",
             *chain(cell, ports), f".tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
             f".meas tran input_first when v(input)={half:g} cross=1",
             f".meas tran input_second when v(input)={half:g} cross=2",
             f".meas tran output_rise when v(output)={half:g} rise=1",
             f".meas tran output_fall when v(output)={half:g} fall=1",
             ".end", ""]
    return "\n".join(lines)


# Run ngspice and read its measures

def read_measures(log):
    """Crossing times of the measured stage from ngspice's log, each printed exactly once."""
    failed = [first or second for first, second in FAILED.findall(log)]
    if failed:
        raise Fo4Error(f"ngspice could not measure {', '.join(dict.fromkeys(name.lower() for name in failed))}")
    errors = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if errors:
        raise Fo4Error(f"ngspice reported: {errors[0]}")
    values = {}
    for name in MEASURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S*)(.*)$", log, re.M | re.I)
        if len(found) != 1:
            raise Fo4Error(f"ngspice printed {name} {len(found)} times, not once")
        try:
            value = float(found[0][0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or not re.fullmatch(r"(\s+at=\s*\S+)?\s*", found[0][1]):
            raise Fo4Error(f"ngspice's line for {name} is garbled: {name} = {''.join(found[0]).strip()}")
        if not START < value < STOP:
            raise Fo4Error(f"ngspice's {name} of {value:g} s lies outside the run, so its line is garbled")
        values[name] = value
    return values


def delays(times):
    """Rise and fall delay of the output, each from the last input crossing before it."""
    inputs = sorted((times["input_first"], times["input_second"]))
    causes, result = [], {}
    for edge in ("rise", "fall"):
        output = times[f"output_{edge}"]
        earlier = [moment for moment in inputs if moment < output]
        if not earlier:
            raise Fo4Error(f"the output's {edge} at {output * 1e9:.4g} ns comes before any input edge")
        causes.append(earlier[-1])
        result[edge] = output - earlier[-1]
    if causes[0] == causes[1]:
        raise Fo4Error("the output rose and fell after the same input edge")
    return Delays(result["rise"], result["fall"], (result["rise"] + result["fall"]) / 2)


def environment(work):
    """ngspice's environment, with a start-up file that loads the kit's devices where signoff has set none."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    sys.path.insert(0, str(ROOT))
    from atoll.timing.characterise import spiceinit
    (work / ".spiceinit").write_text(spiceinit())
    return dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()))


def run_ngspice(work, name, text):
    (work / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, env=environment(work), capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise Fo4Error("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise Fo4Error(f"ngspice took longer than {TIMEOUT} s on {work / name}.sp") from None
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        errors = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
        raise Fo4Error(f"ngspice exited with {done.returncode} on {work / name}.sp: {errors[0] if errors else 'no error line'}")
    return log


def simulate(netlist, cell, vdd, header, work, wiring=True):
    """Rise, fall and mean delay in seconds of the cell's fanout-of-4 stage, at 50 % of vdd.

    netlist is a SPICE file holding .subckt cell with the ports A, Y, VDD and VSS in any order;
    header is the kit's model lines (.lib, .temp), as a list or one text; work is the folder
    for the deck and its log. wiring=False simulates a copy with every Cw<n> capacitor removed.
    Raises Fo4Error when the cell is missing, ngspice fails or a measure is missing.
    """
    netlist, work = Path(netlist), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise Fo4Error(f"cannot read netlist {netlist}: {error.strerror}") from None
    ports = subckt_ports(text, cell)
    if not wiring:
        if re.search(r"^\s*\.(inc\w*|lib)\b", text, re.M | re.I):
            raise Fo4Error(f"netlist {netlist} includes other files, whose wiring capacitors would stay in")
        netlist = work / f"{cell}_bare.spice"
        netlist.write_text(without_wiring(text)[0])
    if isinstance(header, str):
        header = header.split("\n")
    name = f"{cell}_{'wiring' if wiring else 'bare'}"
    log = run_ngspice(work, name, deck(netlist, cell, ports, vdd, [line for line in header if line.strip()], wiring))
    return delays(read_measures(log))


# Run from signoff or by hand

def kit_header(corner_name):
    """The model lines of a corner of the limits file, as signoff loads them."""
    sys.path.insert(0, str(ROOT))
    from atoll.timing.characterise import CharacteriseError, corner_of, model_lines
    try:
        corner = corner_of(corner_name, ROOT / "signoff/atoll.limits.toml")
        lines = model_lines(corner)
    except CharacteriseError as error:
        raise Fo4Error(str(error)) from None

    # The kit's diode models have no skewed corners, so signoff takes the typical ones there.
    if corner["process"] not in ("ss", "ff"):
        lines = [re.sub(r"\bdio_\w+$", "dio_tt", line) for line in lines]
    return corner, lines


def arguments(argv):
    parser = argparse.ArgumentParser(description="Fanout-of-4 delay of a cell with and without its wiring capacitors.")
    parser.add_argument("--netlist", type=Path, help="netlist with the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", help="the cell (default: the netlist's only subcircuit)")
    parser.add_argument("--corner", help="corner of signoff/atoll.limits.toml (default: $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: the corner's)")
    parser.add_argument("--work", type=Path, help="folder for the decks (default: $SIGNOFF_DIR or build/fo4)")
    return parser.parse_args(argv)


def setup(options):
    """Netlist, cell, supply, model lines, work folder and the corner's name."""
    signoff = "SIGNOFF_NETLIST" in os.environ and not options.corner
    netlist = options.netlist or (Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else None)
    if netlist is None:
        raise Fo4Error("no netlist: give --netlist, or run under signoff")
    try:
        text = netlist.read_text()
    except OSError as error:
        raise Fo4Error(f"cannot read netlist {netlist}: {error.strerror}") from None
    cell = options.cell or only_cell(text)

    # Take the conditions from signoff, or from the limits file
    if signoff:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text().split("\n")
            vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
        except (KeyError, OSError, ValueError) as error:
            raise Fo4Error(f"signoff's environment is incomplete: {error}") from None
        work = options.work or Path(os.environ.get("SIGNOFF_DIR", "."))
    else:
        corner = options.corner or "tt"
        settings, header = kit_header(corner)
        vdd = settings["vdd"]
        work = options.work or ROOT / "build/fo4" / f"{cell}_{corner}"
    return netlist, cell, options.vdd or vdd, header, work, corner


def main(argv=None):
    options = arguments(argv)
    try:
        netlist, cell, vdd, header, work, corner = setup(options)
        print(f"fo4: {cell} from {netlist} at {corner}, {vdd:g} V, in {work}", flush=True)
        print("fo4: simulating the chain with its wiring capacitors", flush=True)
        wired = simulate(netlist, cell, vdd, header, work, wiring=True)
        removed = without_wiring(netlist.read_text())[1]
        print(f"fo4: simulating the chain without its {removed} wiring capacitors", flush=True)
        bare = simulate(netlist, cell, vdd, header, work, wiring=False)
    except Fo4Error as error:
        print(f"fo4 bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures
    print(f"delay_ps = {wired.mean * 1e12:.4f}")
    print(f"wiring = {wired.mean / bare.mean - 1:.5f}")
    print(f"rise_ps = {wired.rise * 1e12:.4f}")
    print(f"fall_ps = {wired.fall * 1e12:.4f}")
    print(f"bare_ps = {bare.mean * 1e12:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
