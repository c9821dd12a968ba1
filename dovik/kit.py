"""Files of the process kit under $PDK_ROOT."""

import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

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


# the kit's own cells, read from its typical Liberty file

KIT_LIBRARY = "sky130_fd_sc_hd"
KIT_FUNCTIONS = f"{KIT_LIBRARY}__tt_025C_1v80.lib"


def kit_liberty(kit=KIT):
    path = kit_root(kit) / "libs.ref" / KIT_LIBRARY / "lib" / KIT_FUNCTIONS
    if not path.is_file():
        raise KitError(f"the kit {kit} has no {KIT_FUNCTIONS}")
    return path


def _group_end(text, start, where):
    """Index just past the brace that closes the group opened at start, skipping strings and comments."""
    depth, index = 0, start
    while index < len(text):
        if text.startswith("/*", index):
            close = text.find("*/", index + 2)
            if close < 0:
                break
            index = close + 2
            continue
        character = text[index]
        if character == '"':
            close = text.find('"', index + 1)
            if close < 0:
                break
            index = close + 1
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise KitError(f"{where}: its group is never closed")


def liberty_cell(text, name, where):
    """The group of one cell, cut out of a Liberty text and parsed alone, so the whole file is never parsed."""
    found = list(re.finditer(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text))
    if not found:
        raise KitError(f"{where}: no cell {name} (0 cells named {name} in the file)")
    if len(found) > 1:
        raise KitError(f"{where}: {len(found)} cells named {name}, where one is expected")
    start = found[0].start()
    end = _group_end(text, found[0].end() - 1, f"{where} cell {name}")
    try:
        library = parse_liberty("library (cut) {\n" + text[start:end] + "\n}")
    except (ParserError, ValueError, AssertionError) as error:
        first = (str(error).strip().splitlines() or ["no reason given"])[0]
        raise KitError(f"{where}: cell {name} cannot be read: {first}") from None
    return library.get_groups("cell")[0]


def plain(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def cell_pins(text, name, where):
    """Input names and {output: function} of one cell of a Liberty text; every output needs a function."""
    inputs, outputs = [], {}
    for pin in liberty_cell(text, name, where).get_groups("pin"):
        pin_name, direction = plain(pin.args[0]), plain(pin.get("direction"))
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            function = pin.get("function")
            if function is None:
                raise KitError(f"{where}: {name} output {pin_name} has no function")
            outputs[pin_name] = plain(function)
    return inputs, outputs
