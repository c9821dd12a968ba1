"""One ngspice process per corner, driven through a pipe, with every result read strictly."""

import os
import queue
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT, kit_root

LIMITS = Path("signoff/dovik.limits.toml")

# ngspice writes these on a failed analysis, a failed measure or a bad command
ERROR = re.compile(r"error|fail|abort|singular|too small|not found|no such|cannot|could not|unknown|"
                   r"not available|zero length|skipped", re.I)

# A failed gmin or source step is one try of several; a real failure is reported again as an abort. ngspice 45
# prints some of these as warnings.
STEPPING = re.compile(r"^\s*(warning:\s*)?(dynamic )?(gmin|source) stepping failed\s*$", re.I)


# rusage lines kept from a session, by the name we give them
ACCOUNTING = {"Circuit Equations": "equations", "Transient iterations": "iterations",
              "Transient timepoints": "timepoints", "Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
              "Transient analysis time": "analysis_s", "Transient load time": "load_s",
              "Transient factor time": "factor_s", "Transient solve time": "solve_s", "Transient trunc time": "trunc_s"}


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no limits file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None


def corners(path=LIMITS):
    """The corners of the locked limits, by name."""
    found = {}
    for entry in read_limits(path).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: corner {entry!r} lacks a name, process, vdd or temp") from None
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path}: no corner")
    return found



def named_corners(names, nothing="no corner named", path=LIMITS):
    """The named corners of the limits, in the order given and each once; no name at all is an error rather than
    nothing to do."""
    known = corners(path)
    if not names:
        raise SpiceError(f"{nothing}; the limits have {', '.join(known)}")
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpiceError(f"no corner {', '.join(unknown)} in the limits, which have {', '.join(known)}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SpiceError(f"corner {', '.join(twice)} is named more than once")
    return [known[name] for name in names]

def options(path=LIMITS):
    """The simulator options every run shares with signoff, as one .option line."""
    text = read_limits(path).get("spice", {}).get("options")
    if not text or not isinstance(text, str):
        raise SpiceError(f"{path}: no [spice] options")
    return text


def configured_gmin(path=LIMITS):
    found = re.search(r"\bgmin\s*=\s*(\S+)", options(path), re.I)
    if not found:
        raise SpiceError(f"{path}: the [spice] options set no gmin")
    try:
        return float(found[1])
    except ValueError:
        raise SpiceError(f"{path}: gmin {found[1]!r} is not a number") from None


def models(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the kit {kit} has no combined model library")
    return path


def spinit(kit=KIT):
    """The kit's ngspice start-up settings, read where the kit keeps them."""
    path = kit_root(kit) / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise SpiceError(f"the kit {kit} has no ngspice start-up file")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def header(corner, extra_options=""):
    """Title, models, temperature and options of every deck."""
    return [f"* dovik at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
            f'.lib "{models()}" {corner.process}',
            f".temp {corner.temp:g}",
            f".option {options()} {extra_options}".rstrip(),
            f".param vdd={corner.vdd:g}"]


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty")
    heading = lines[0].split()
    wanted = [name.lower() for name in names]
    if heading[1:] != wanted and heading != wanted:
        raise SpiceError(f"{path}: columns {heading}, expected {wanted}")
    columns = len(heading)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != columns:
            raise SpiceError(f"{path}:{number}: {len(values)} values where the heading has {columns}")
        if any(value != value or value in (float("inf"), float("-inf")) for value in values):
            raise SpiceError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path}: no rows")
    table = {name: [row[index] for row in rows] for index, name in enumerate(heading)}
    return table


class Session:
    """ngspice in pipe mode on one circuit; the models are read once when the circuit is sourced."""

    def __init__(self, corner, folder, circuit, timeout=900, binary="ngspice", extra_options=""):
        self.corner = corner
        self.folder = Path(folder)
        self.timeout = timeout
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join([*spinit(), "set num_threads=1"]) + "\n")
        deck = [*header(corner, extra_options), *circuit, ".end"]
        (self.folder / "circuit.sp").write_text("\n".join(deck) + "\n")
        self.log = open(self.folder / "session.log", "w")
        self.count = 0
        self.transients = 0
        self.last_usage = None
        self.split = {}
        self.started = time.monotonic()
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.folder.resolve()))
        try:
            self.process = subprocess.Popen([binary, "-p"], cwd=self.folder, env=environment, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.log.close()
            raise SpiceError(f"cannot start {binary}: {error}") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            text = self.command("source circuit.sp", "set wr_singlescale", "set wr_vecnames")
        except SpiceError:
            self.close()
            raise
        if "Circuit:" not in text:
            self.close()
            raise SpiceError(f"{self.folder}: ngspice did not read the circuit")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def command(self, *lines, timeout=None):
        """Send lines, wait for them to finish, and return what ngspice printed; any error raises. The CPU time
        each command takes is added up under its first word."""
        if self.process.poll() is not None:
            raise SpiceError(f"{self.folder}: ngspice has stopped")
        before = self.cpu_seconds() if self.count else 0.0
        self.count += 1
        marker = f"@@dovik-{self.count}"
        text = "\n".join([*lines, f"echo {marker}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"{self.folder}: ngspice has stopped") from None
        deadline = time.monotonic() + (timeout or self.timeout)
        printed = []
        while True:
            left = deadline - time.monotonic()
            try:
                line = self.lines.get(timeout=max(left, 0.01))
            except queue.Empty:
                self.close()
                raise SpiceError(f"{self.folder}: no answer within {timeout or self.timeout} s to {lines[0]!r}") from None
            if line is None:
                raise SpiceError(f"{self.folder}: ngspice ended during {lines[0]!r}")
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            if " -> " in line:
                continue
            printed.append(line)
        self.log.flush()
        word = lines[0].split()[0] if lines[0].split() else ""
        self.split[word] = self.split.get(word, 0.0) + self.cpu_seconds() - before
        wrong = [line for line in printed if ERROR.search(line) and not STEPPING.match(line)]
        if wrong:
            raise SpiceError(f"{self.folder}: ngspice said {wrong[0].strip()!r} during {lines[0]!r}")
        return "\n".join(printed)

    def alterparam(self, **values):
        """New values for .param entries; the circuit is rebuilt without reading the models again."""
        self.command(*(f"alterparam {name}={value:.9g}" for name, value in values.items()), "reset")

    def alter(self, values):
        """New values for devices in place, with no rebuild: a number for a device's value, or a list for a
        vector parameter named as @device[parameter], such as a source's pwl."""
        lines = []
        for name, value in values.items():
            if isinstance(value, (list, tuple)):
                if not re.fullmatch(r"@\w+\[\w+\]", name):
                    raise SpiceError(f"{name}: a list of values goes to a parameter named as @device[parameter]")
                lines.append(f"alter {name} = [ {' '.join(f'{item:.9g}' for item in value)} ]")
            else:
                lines.append(f"alter {name} = {value:.9g}")
        if lines:
            self.command(*lines)

    def save(self, vectors):
        """Keep only these vectors from the analyses that follow."""
        self.command(f"save {' '.join(vectors)}")

    def tran(self, step, stop, vectors, name, maximum=None):
        self.transients += 1
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        tail = f" 0 {maximum:.6g}" if maximum else ""
        self.command(f"tran {step:.6g} {stop:.9g}{tail}", f"wrdata {name}.txt {' '.join(vectors)}")
        table = read_table(path, vectors)
        if table["time"][-1] < stop * 0.9999:
            raise SpiceError(f"{path}: the transient stopped at {table['time'][-1]:.4g} s, short of {stop:.4g} s")
        return table

    def op(self, vectors, name, gmin=None):
        """A DC operating point, at another gmin if one is given; the configured gmin is set again after it."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        lines = ["op", f"wrdata {name}.txt {' '.join(vectors)}"]
        if gmin is not None:
            lines = [f"option gmin={gmin:.6g}", *lines, f"option gmin={configured_gmin():.6g}"]
        self.command(*lines)
        table = read_table(path, vectors)
        return {key: values[-1] for key, values in table.items()}

    def accounting(self):
        """ngspice's own totals for the transients of this circuit so far, from rusage."""
        printed = self.command("rusage all")
        found = {}
        for line in printed.splitlines():
            name, equals, value = line.partition("=")
            if equals and name.strip() in ACCOUNTING:
                try:
                    found[ACCOUNTING[name.strip()]] = float(value.split()[0])
                except (ValueError, IndexError):
                    raise SpiceError(f"{self.folder}: rusage line {line.strip()!r} has no number") from None
        missing = [key for key in ACCOUNTING.values() if key not in found]
        if missing:
            raise SpiceError(f"{self.folder}: rusage gave no {', '.join(missing)}")
        return found

    def cpu_seconds(self):
        """CPU time of the ngspice process so far, from /proc."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise SpiceError("the CPU time of ngspice cannot be read") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def peak_memory_mb(self):
        """Peak resident memory of the ngspice process so far (VmHWM), from /proc."""
        try:
            status = Path(f"/proc/{self.process.pid}/status").read_text()
        except OSError:
            raise SpiceError("the memory of ngspice cannot be read") from None
        found = re.search(r"^VmHWM:\s+(\d+) kB", status, re.M)
        if not found:
            raise SpiceError("ngspice's status has no VmHWM line")
        return int(found[1]) / 1024

    def usage(self):
        """CPU seconds and peak memory of the session, read while ngspice still runs and kept after close."""
        if self.process.poll() is None:
            self.last_usage = {"cpu_s": round(self.cpu_seconds(), 2), "peak_mb": round(self.peak_memory_mb(), 1)}
        if self.last_usage is None:
            raise SpiceError(f"{self.folder}: ngspice ended before its usage was read")
        return self.last_usage

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.usage()
            except SpiceError:
                pass
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
