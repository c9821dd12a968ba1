"""The study's system model: the cycle and the energy per operation of a path of one cell."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from ..spice.session import SpiceError, corners

# pW over ns is 1e-21 J, and energies are kept in fJ
FJ_PER_PW_NS = 1e-6


class WorkloadError(ValueError):
    pass


@dataclass(frozen=True)
class Workload:
    stages: int
    fanout: int
    fo4_per_cycle: float
    system_multiple: float
    corner: str
    delay_cap: float | None
    margin_floor_mv: float
    fanout_by_cell: tuple = ()

    def cycle_ns(self, delay_ns, fo4_ns):
        return self.stages * delay_ns + self.fo4_per_cycle * fo4_ns

    def system_leakage_pw(self, start_leakage_pw):
        """P_sys, fixed for a whole run from the starting point's mean leakage."""
        return self.system_multiple * self.stages * start_leakage_pw

    def energy_fj(self, delay_ns, switching_fj, leakage_pw, fo4_ns, system_pw):
        """E_op = D·E_sw + T·(D·P_leak + P_sys)."""
        cycle = self.cycle_ns(delay_ns, fo4_ns)
        return self.stages * switching_fj + cycle * (self.stages * leakage_pw + system_pw) * FJ_PER_PW_NS

    def with_multiple(self, multiple):
        return Workload(**{**vars(self), "system_multiple": multiple})

    def for_cell(self, name):
        """The workload of one cell's run, with the cell's own fanout where the file gives one."""
        fanout = dict(self.fanout_by_cell).get(name, self.fanout)
        return Workload(**{**vars(self), "fanout": fanout, "fanout_by_cell": ()})

    def describe(self):
        return {field.name: getattr(self, field.name) for field in fields(self) if field.name != "fanout_by_cell"}


def _number(table, key, where, whole=False, positive=True):
    if key not in table:
        raise WorkloadError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)) or not math.isfinite(value):
        raise WorkloadError(f"{where}: {key} = {value!r} is not a {'whole ' if whole else ''}number")
    if positive and value <= 0:
        raise WorkloadError(f"{where}: {key} = {value!r} is not positive")
    return value


def _corner(name, where):
    """A corner of the locked limits, which the tuner's sessions look up by name."""
    if not isinstance(name, str) or not name:
        raise WorkloadError(f"{where}: corner {name!r} is not a corner name")
    try:
        known = corners()
    except SpiceError as error:
        raise WorkloadError(f"{where}: corner {name!r} cannot be checked: {error}") from None
    if name not in known:
        raise WorkloadError(f"{where}: corner {name!r} is not in the limits, whose corners are {', '.join(known)}")
    return name


def read_workload(path="workloads/study.toml", **overrides):
    """The workload of a file, with any key replaced by overrides (delay_cap=None sets the cap aside). An
    override is checked as strictly as the file's own value."""
    path = Path(path)
    if not path.is_file():
        raise WorkloadError(f"{path}: no workload file")
    try:
        table = tomllib.loads(path.read_text())
    except UnicodeDecodeError:
        raise WorkloadError(f"{path}: not a text file (not UTF-8)") from None
    except tomllib.TOMLDecodeError as error:
        raise WorkloadError(f"{path}: {error}") from None
    known = {field.name for field in fields(Workload)}
    stray = sorted(set(table) - known)
    if stray:
        raise WorkloadError(f"{path}: unknown key {', '.join(stray)}")
    stray = sorted(set(overrides) - known)
    if stray:
        raise WorkloadError(f"unknown workload setting {', '.join(stray)}")

    given = table | overrides
    required = [field.name for field in fields(Workload) if field.name != "fanout_by_cell"]
    missing = [key for key in required if key not in given]
    if missing:
        raise WorkloadError(f"{path}: no {', '.join(missing)}")

    def where(key):
        return "workload setting" if key in overrides else path

    values = {"stages": _number(given, "stages", where("stages"), whole=True),
              "fanout": _number(given, "fanout", where("fanout"), whole=True),
              "fo4_per_cycle": _number(given, "fo4_per_cycle", where("fo4_per_cycle"), positive=False),
              "system_multiple": _number(given, "system_multiple", where("system_multiple"), positive=False),
              "corner": _corner(given["corner"], where("corner")),
              "delay_cap": None if "delay_cap" in overrides and overrides["delay_cap"] is None
                           else _number(given, "delay_cap", where("delay_cap")),
              "margin_floor_mv": _number(given, "margin_floor_mv", where("margin_floor_mv"), positive=False)}
    for key in ("fo4_per_cycle", "system_multiple", "margin_floor_mv"):
        if values[key] < 0:
            raise WorkloadError(f"{where(key)}: {key} = {values[key]!r} is negative")

    by_cell = given.get("fanout_by_cell", {})
    if not isinstance(by_cell, dict):
        raise WorkloadError(f"{where('fanout_by_cell')}: fanout_by_cell is not a table of cell names")
    values["fanout_by_cell"] = tuple(sorted((name, _number(by_cell, name, f"{where('fanout_by_cell')} fanout_by_cell",
                                                           whole=True))
                                            for name in by_cell))
    return Workload(**values)
