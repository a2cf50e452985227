import json
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


# kit name -> folder under $PDK_ROOT
KITS = {"ihp-sg13g2": "ihp-sg13g2"}

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_FILE = "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
KLAYOUT_DIR = "libs.tech/klayout"

LAYER_LINE = re.compile(r"^\s*(\w+)_(drw|pin|text)\s*=\s*(get_polygons|labels)\((\d+),\s*(\d+)\)")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no kit can be found")
    return Path(root)


def kit_path(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}'; known kits: {known}")
    path = pdk_root() / KITS[name]
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under {pdk_root()}")
    return path


class Kit:
    def __init__(self, name):
        self.name = name
        self.path = kit_path(name)
        self.rules = self._read_rules()
        self.layers = self._read_layers()

    def _read_rules(self):
        path = self.path / RULE_FILE
        if not path.is_file():
            raise KitError(f"rule file missing: {path}")
        try:
            data = json.loads(path.read_text())
            rules = data["drc_rules"]
        except (ValueError, KeyError) as error:
            raise KitError(f"rule file {path} could not be read: {error}") from None
        values = {}
        for key, value in rules.items():
            try:
                values[key] = float(value)
            except (TypeError, ValueError):
                continue  # a few rules carry text such as 'No value'
        return values

    def _read_layers(self):
        path = self.path / LAYER_FILE
        if not path.is_file():
            raise KitError(f"layer file missing: {path}")
        layers = {}
        for line in path.read_text().splitlines():
            match = LAYER_LINE.match(line)
            if match:
                name, purpose, _, layer, datatype = match.groups()
                layers[(name, purpose)] = (int(layer), int(datatype))
        return layers

    def rule(self, key):
        if key not in self.rules:
            raise KitError(f"rule {key} is not in the kit's rule file")
        return self.rules[key]

    def layer(self, name, purpose="drw"):
        if (name, purpose) not in self.layers:
            raise KitError(f"layer {name} {purpose} is not in the kit's layer table")
        return self.layers[(name, purpose)]

    @property
    def klayout_path(self):
        return self.path / KLAYOUT_DIR

    @property
    def grid(self):
        return self.rule("grid")
