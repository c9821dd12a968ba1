"""Digests that name a committed document's inputs, less the figures that change from run to run."""

import hashlib
import json
from pathlib import Path

# Figures that change from one run of the same inputs to the next. They stay out of the committed documents
# and out of the digest that names a document's inputs, and go into a cost report under build/.
COST_KEYS = frozenset({"cpu_s", "wall_s", "peak_mb", "cpu_by_command_s", "analysis_s", "load_s", "factor_s",
                       "solve_s", "trunc_s"})
DIGEST_DIGITS = 12


class DigestError(ValueError):
    pass


def without_cost(value):
    if isinstance(value, dict):
        return {key: without_cost(item) for key, item in value.items() if key not in COST_KEYS}
    if isinstance(value, list):
        return [without_cost(item) for item in value]
    return value


def digest_bytes(path):
    """What a document depends on in one input file: a JSON file less its cost figures, any other file whole."""
    path = Path(path)
    if not path.is_file():
        raise DigestError(f"{path}: missing, so the inputs cannot be digested")
    if path.suffix != ".json":
        return path.read_bytes()
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DigestError(f"{path}: {error}") from None
    return json.dumps(without_cost(data), sort_keys=True).encode()


def input_digest(parts):
    """The first hex digits of a sha256 over (label, file or bytes) pairs, in the order given."""
    parts = list(parts)
    if not parts:
        raise DigestError("no input to digest")
    hasher = hashlib.sha256()
    for label, part in parts:
        data = part if isinstance(part, bytes) else digest_bytes(part)
        hasher.update(f"{label}\n{len(data)}\n".encode())
        hasher.update(data)
    return hasher.hexdigest()[:DIGEST_DIGITS]
