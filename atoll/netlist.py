"""Cell schematic reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    side: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""

    def nets(self):
        found = set(self.ports)
        for d in self.devices:
            found.update((d.drain, d.gate, d.source))
        return found

    def side(self, side):
        return [d for d in self.devices if d.side == side]


def _value(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise SchematicError(f"{where}: cannot read the value {text!r}")
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    unit = match.group(2).lower()
    if unit not in scale:
        raise SchematicError(f"{where}: unknown unit in {text!r}")
    return round(float(match.group(1)) * scale[unit], 6)


def read(path):
    """Read the one subcircuit of a cell's SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SchematicError(f"{path}: garbled, not text") from None

    # Join continuation lines, keeping the first line number
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip():
            lines.append((number, line.strip()))

    cell = None
    ended = False
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise SchematicError(f"{where}: a second .subckt; one cell per file")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            cell = Cell(name=words[1], ports=words[2:], path=str(path))
        elif keyword == ".ends":
            if cell is None:
                raise SchematicError(f"{where}: .ends before .subckt")
            ended = True
        elif keyword[0] in "mx" and cell is not None and not ended:
            cell.devices.append(_device(words, where))
        elif keyword in (".end", ".global"):
            continue
        else:
            raise SchematicError(f"{where}: cannot read {line!r}")
    if cell is None:
        raise SchematicError(f"{path}: no .subckt")
    if not ended:
        raise SchematicError(f"{path}: .subckt {cell.name} has no .ends")
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise SchematicError(f"{path}: port {supply} is missing")
    return cell


def _device(words, where):
    if len(words) < 6:
        raise SchematicError(f"{where}: a transistor needs drain, gate, source, body and model")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise SchematicError(f"{where}: model {model} is not a thick-oxide MOS of the kit")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise SchematicError(f"{where}: cannot read the parameter {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {name} has no {key}")
    for key in params:
        if key not in ("w", "l", "ng", "m"):
            raise SchematicError(f"{where}: {name} has the parameter {key}, which the generator does not draw")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise SchematicError(f"{where}: {name} has more than one finger, which the generator does not draw")
    width, length = _value(params["w"], where), _value(params["l"], where)
    if width <= 0 or length <= 0:
        raise SchematicError(f"{where}: {name} has no width or no length")
    side = MODELS[model]
    expected_body = "VSS" if side == "n" else "VDD"
    if body != expected_body:
        raise SchematicError(f"{where}: {name} has its body on {body}; a row cell's body is {expected_body}")
    return Device(
        name=name, side=side, drain=drain, gate=gate, source=source, body=body,
        width=width, length=length,
    )
