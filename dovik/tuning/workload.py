"""The study's system model: the cycle and the energy per operation of a path of one cell."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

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


def read_workload(path="workloads/study.toml", **overrides):
    """The workload of a file, with any key replaced by overrides (delay_cap=None sets the cap aside)."""
    path = Path(path)
    if not path.is_file():
        raise WorkloadError(f"{path}: no workload file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WorkloadError(f"{path}: {error}") from None
    known = {field.name for field in fields(Workload)}
    stray = sorted(set(table) - known)
    if stray:
        raise WorkloadError(f"{path}: unknown key {', '.join(stray)}")
    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise WorkloadError(f"{path}: corner {corner!r} is not a corner name")
    values = {"stages": _number(table, "stages", path, whole=True),
              "fanout": _number(table, "fanout", path, whole=True),
              "fo4_per_cycle": _number(table, "fo4_per_cycle", path, positive=False),
              "system_multiple": _number(table, "system_multiple", path, positive=False),
              "corner": corner,
              "delay_cap": _number(table, "delay_cap", path),
              "margin_floor_mv": _number(table, "margin_floor_mv", path, positive=False)}
    for key in ("fo4_per_cycle", "system_multiple"):
        if values[key] < 0:
            raise WorkloadError(f"{path}: {key} = {values[key]!r} is negative")
    by_cell = table.get("fanout_by_cell", {})
    if not isinstance(by_cell, dict):
        raise WorkloadError(f"{path}: fanout_by_cell is not a table of cell names")
    values["fanout_by_cell"] = tuple(sorted((name, _number(by_cell, name, f"{path} fanout_by_cell", whole=True))
                                            for name in by_cell))
    stray = sorted(set(overrides) - known)
    if stray:
        raise WorkloadError(f"unknown workload setting {', '.join(stray)}")
    return Workload(**(values | overrides))
