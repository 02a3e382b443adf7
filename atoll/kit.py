"""Kit rule values and layers"""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {
    "ihp-sg13g2": {
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "extraction": "libs.tech/magic/ihp-sg13g2-extract.tech",
    },
}

# Layers whose capacitance to the substrate the generator estimates, by their Magic type group
CAPACITANCE_TYPES = {"GatPoly": "allpoly active", "Metal1": "allm1 metal1", "Metal2": "allm2 metal2"}


class KitError(Exception):
    pass


@dataclass
class Kit:
    name: str
    root: Path
    rules: dict
    layers: dict
    tracks: dict
    capacitance: dict

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"{self.name}: rule {key} is not in the kit's rule file")
        value = self.rules[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise KitError(f"{self.name}: rule {key} is not a number ({value!r})")
        return float(value)

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        if name not in self.layers:
            raise KitError(f"{self.name}: layer {name} is not in the kit's layer map")
        return self.layers[name]


def _read_text(path, what):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {what} {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise KitError(f"{what} {path} is garbled: not text") from None


def _read_rules(path):
    text = _read_text(path, "rule file")
    try:
        rules = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"rule file {path} is garbled: {error}") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"rule file {path} holds no rules")
    return rules


def _read_layers(path):
    text = _read_text(path, "layer map")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(@\d+)?</source>", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if not layers:
        raise KitError(f"layer map {path} names no layers")
    return layers


def _read_tracks(path):
    text = _read_text(path, "technology LEF")
    tracks = {}
    for layer in ("Metal1", "Metal2"):
        block = re.search(rf"^LAYER {layer}\b(.*?)^END {layer}\b", text, re.S | re.M)
        if not block:
            raise KitError(f"technology LEF {path} has no layer {layer}")
        fields = {}
        for key in ("PITCH", "WIDTH", "DIRECTION"):
            found = re.search(rf"^\s*{key}\s+(\S+)\s*;", block.group(1), re.M)
            if not found:
                raise KitError(f"technology LEF {path}: {layer} has no {key}")
            fields[key.lower()] = found.group(1)
        tracks[layer] = {
            "pitch": float(fields["pitch"]),
            "width": float(fields["width"]),
            "direction": fields["direction"].lower(),
        }
    return tracks


def _read_capacitance(path):
    """Area (aF/um2) and edge (aF/um) capacitance to the substrate of each estimated layer.

    The first value of each layer in Magic's extraction rules is the nominal one.
    """
    text = _read_text(path, "extraction rules")
    found = {}
    for layer, types in CAPACITANCE_TYPES.items():
        values = []
        for key in ("defaultareacap", "defaultperimeter"):
            match = re.search(rf"^\s*{key}\s+{re.escape(types)}\s+(\S+)\s*$", text, re.M)
            if not match:
                raise KitError(f"extraction rules {path} give no {key} for {types}")
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise KitError(f"extraction rules {path}: {key} {types} is not a number ({match.group(1)})") from None
        found[layer] = tuple(values)
    return found


def load(name="ihp-sg13g2", pdk_root=None):
    """Read the kit's rule values, layers, routing pitches and substrate capacitances."""
    if name not in KITS:
        raise KitError(f"unknown kit {name}; this library is drawn for {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under {pdk_root}")
    files = KITS[name]
    return Kit(
        name=name,
        root=root,
        rules=_read_rules(root / files["rules"]),
        layers=_read_layers(root / files["layers"]),
        tracks=_read_tracks(root / files["tech_lef"]),
        capacitance=_read_capacitance(root / files["extraction"]),
    )
