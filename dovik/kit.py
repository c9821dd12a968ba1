"""Files of the process kit under $PDK_ROOT."""

import os
from pathlib import Path

KIT = "sky130A"


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"there is no process kit {kit} under $PDK_ROOT")
    return path


def magicrc(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit {kit} has no Magic startup file")
    return path
