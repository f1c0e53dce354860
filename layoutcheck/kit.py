# Kit files and layer map

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"


class CheckError(Exception):
    """A check that cannot run."""


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    # Accept PDK_ROOT set to the kit itself as well as to its parent
    if root.name == KIT and (root / "libs.tech").is_dir():
        return root
    folder = root / KIT
    if not (folder / "libs.tech").is_dir():
        raise CheckError(f"the {KIT} kit is not under {root} (set PDK_ROOT)")
    return folder


def magicrc():
    path = kit_folder() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not path.is_file():
        raise CheckError(f"the kit has no Magic startup file {path}")
    return path


def layer_map():
    """GDS layer and datatype of every named layer, from the kit's KLayout layer table."""
    path = kit_folder() / "libs.tech/klayout/tech/sg13g2.lyp"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the kit layer table {path}: {error}") from error

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            layers[name] = (int(match[1]), int(match[2]))
    return layers


def rule_values():
    """The kit's rule figures in um, keyed as in its DRC decks (M1_e, LU_b, ...)."""
    path = kit_folder() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"cannot read the kit rule table {path}: {error}") from error
