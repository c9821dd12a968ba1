import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from dovik.magic.extract import extract
from dovik.spice.session import models, spinit

ROOT = Path(__file__).resolve().parent.parent
CELL = "nand2_1"
TOLERANCE = 0.005

SUPPLIES = ("VGND", "VNB", "VPWR", "VPB")


def chosen():
    lines = (ROOT / "tuning" / f"{CELL}.jsonl").read_text().splitlines()
    header = json.loads(lines[0])
    return header, json.loads(lines[1 + header["chosen"]])


def instance(name, ports, supply, a, b, y):
    nodes = {"VGND": "0", "VNB": "0", "VPWR": supply, "VPB": supply, "A": a, "B": b, "Y": y}
    return f"{name} {' '.join(nodes[port] for port in ports)} dovik__{CELL}"


def bench(ports, pin, edge, fanout):
    """Ramp, two shaping stages, the cell on its own supply and two load stages, each driven pin standing for
    fanout copies through a current-controlled source, as the study's Fig. 1 has it."""
    tag = f"{pin.lower()}{edge[0]}"
    first, last = (0, 0.5) if edge == "rise" else (0.5, 0)
    lines = [f"v{tag}0 {tag}0 0 pwl(0 {first} 1n {first} 21n {last})", f"vs{tag} s{tag} 0 0.5"]
    for stage in range(1, 6):
        driven = f"{tag}{stage - 1}"
        if stage > 1:
            lines += [f"vm{tag}{stage} {driven} {driven}p 0", f"f{tag}{stage} {driven} 0 vm{tag}{stage} {fanout - 1}"]
            driven += "p"
        supply = f"s{tag}" if stage == 3 else "vdd"
        a, b = (driven, supply) if pin == "A" else (supply, driven)
        lines.append(instance(f"x{tag}{stage}", ports, supply, a, b, f"{tag}{stage}"))
    return lines


def test_chosen_point_of_nand2_1_from_a_deck_written_out(tmp_path):
    header, entry = chosen()
    gds = ROOT / "build" / "gds" / f"dovik__{CELL}.gds"
    netlist = extract(gds, f"dovik__{CELL}", tmp_path / "extracted")
    subckt = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    ports = subckt.split()[2:]
    assert sorted(ports) == sorted([*SUPPLIES, "A", "B", "Y"])
    fanout = header["workload"]["fanout"]
    stop = entry["stop_s"]
    step = stop / 500
    # logs written before energy windows were kept integrated up to their stop
    window = entry.get("window_s", stop)

    cases = [(pin, edge) for pin in ("A", "B") for edge in ("rise", "fall")]
    states = [(a, b) for a in (0, 1) for b in (0, 1)]
    deck = [f"* {CELL} at its chosen widths, written out for a second computation",
            f'.lib "{models()}" tt', ".temp 25", ".option gmin=1e-15 noinit method=gear reltol=1e-4 trtol=0.1",
            f'.include "{netlist.resolve()}"', "vdd vdd 0 0.5"]
    for pin, edge in cases:
        deck += bench(ports, pin, edge, fanout)
    for index, (a, b) in enumerate(states):
        deck += [f"vl{index} l{index} 0 0.5",
                 instance(f"xl{index}", ports, f"l{index}", f"l{index}" if a else "0", f"l{index}" if b else "0",
                          f"q{index}")]
    measures = []
    for pin, edge in cases:
        tag = f"{pin.lower()}{edge[0]}"
        out_edge = "fall" if edge == "rise" else "rise"
        measures += [f"meas tran tin_{tag} when v({tag}2)=0.25 {edge}=last",
                     f"meas tran tout_{tag} when v({tag}3)=0.25 {out_edge}=last",
                     f"meas tran q_{tag} integ i(vs{tag}) from=0 to={window:g}",
                     f"meas tran i0_{tag} find i(vs{tag}) at=0"]
    deck += [".control", "option gmin=1e-18", "op",
             *(f"print i(vl{index})" for index in range(len(states))),
             "option gmin=1e-15", f"tran {step / 10:g} {stop:g} 0 {step:g}", *measures, "quit", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("\n".join([*spinit(), "set num_threads=1"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=900,
                          env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        found = re.match(r"^\s*([a-z0-9_()]+)\s*=\s*([-+0-9.eE]+)", line.strip().lower())
        if found:
            values[found[1]] = float(found[2])

    leakage = [-values[f"i(vl{index})"] * 0.5 * 1e12 for index in range(len(states))]
    delays, energies = {}, {}
    for pin, edge in cases:
        tag = f"{pin.lower()}{edge[0]}"
        middle = values[f"tout_{tag}"]
        delay = (middle - values[f"tin_{tag}"]) * 1e9
        drawn = -0.5 * values[f"q_{tag}"]
        # after the output's middle the cell leaks as in its end state, where the other edge's case starts
        twin = f"{pin.lower()}{'f' if edge == 'rise' else 'r'}"
        leaking = -0.5 * (values[f"i0_{tag}"] * middle + values[f"i0_{twin}"] * (window - middle))
        delays.setdefault(pin, []).append(delay)
        energies.setdefault(pin, []).append((drawn - leaking) * 1e15)
    delay = max(sum(pair) / 2 for pair in delays.values())
    switching = sum(sum(pair) / 2 for pair in energies.values()) / len(energies)
    power = sum(leakage) / len(leakage)
    assert delay == pytest.approx(entry["delay_ns"], rel=TOLERANCE)
    assert switching == pytest.approx(entry["switching_fj"], rel=TOLERANCE)
    assert power == pytest.approx(entry["leakage_pw"], rel=TOLERANCE)
