import math
import shutil
from pathlib import Path

import pytest

from dovik.spice import leakage_check
from dovik.spice.leakage_check import (GMINS, LeakageError, Result, State, check, check_sentinel, circuit, deviation,
                                       parse_liberty, parse_when, read_liberty, within)
from dovik.spice.session import SpiceError, corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "leakage"
SMALL = CASES / "small_nw.lib"
LIMITS = ROOT / "signoff" / "dovik.limits.toml"


@pytest.fixture
def known():
    return corners(LIMITS)


def variant(tmp_path, old, new, name="variant.lib"):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# the design review's DR-7 cross-check on the built Liberty files

@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """One ngspice process per Liberty file, shared by the tests of both gmin values."""
    found = {}

    def run(name):
        if name not in found:
            found[name] = check(ROOT / "build" / "liberty" / f"{name}.lib", ROOT / "build" / "extracted",
                                tmp_path_factory.mktemp(name))
        return found[name]
    return run


SS_MISS = ("miss: at ss the DC run at gmin 1e-15 lies 1.2 to 11.4% above the Liberty leakage, which is taken at "
           "gmin 1e-18, in 24 states of eight cells (oai21_1 !A1&!A2&!B1 the most, at 4.8 fW), because gmin adds "
           "0.5 to 1.1 fA to supply currents of 10 to 65 fA; at 1e-18 every state agrees within 0.11%")


TT_MISS = ("miss: at tt the DC run at gmin 1e-15 lies 1.06 to 1.17% above the Liberty leakage in five states, the "
           "four of oai21_1 with B1 = 0 and nand3_1 A&!B&!C, which leak 50 to 105 fW, because gmin adds 1.1 to "
           "1.4 fA to their supply current; at 1e-18 they agree within 0.005%")


@pytest.mark.parametrize("name, gmin", [
    pytest.param("dovik_tt_025C_0v50", GMINS[0], marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=TT_MISS)),
    ("dovik_tt_025C_0v50", GMINS[1]),
    pytest.param("dovik_ss_025C_0v50", GMINS[0], marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=SS_MISS)),
    ("dovik_ss_025C_0v50", GMINS[1]),
])
def test_every_leakage_state_matches_its_own_dc_run(checked, monkeypatch, name, gmin):
    monkeypatch.chdir(ROOT)
    library, results = checked(name)
    logic = [cell for cell in library.cells if cell.inputs]
    assert logic
    ties = [cell for cell in library.cells if cell.outputs and not cell.inputs]
    assert len(results) == sum(2 ** len(cell.inputs) for cell in logic) + len(ties)
    failures = [leakage_check.report_line(library, result) for result in results
                if not within(result.watts[gmin], result.state.watts)]
    assert not failures, "\n".join(failures)


# comparison

@pytest.mark.parametrize("simulated, passes", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True),
                                               (1.0, True)])
def test_one_percent_limit(simulated, passes):
    assert within(simulated * 1e-12, 1e-12) is passes


def test_deviation_sign():
    assert deviation(2e-12, 1e-12) == pytest.approx(1.0)
    assert deviation(1e-12, 2e-12) == pytest.approx(-0.5)


@pytest.mark.parametrize("simulated, liberty", [(0.0, 1e-12), (-1e-12, 1e-12), (1e-12, 0.0), (math.nan, 1e-12),
                                                (1e-12, math.inf), (None, 1e-12)])
def test_no_comparison_with_a_zero_or_missing_figure(simulated, liberty):
    with pytest.raises(LeakageError):
        deviation(simulated, liberty)


@pytest.mark.parametrize("first, second", [(1.0, 1.0102), (1.0102, 1.0), (0.9898, 1.0), (1.0, 0.9898)])
def test_a_state_fails_when_either_gmin_is_off(first, second):
    state = State("dovik__inv_1", "A", (("A", 1),), 1e-12)
    result = Result(state, {GMINS[0]: first * 1e-12, GMINS[1]: second * 1e-12})
    assert not result.passed()


def test_a_state_passes_when_both_gmins_agree():
    state = State("dovik__inv_1", "A", (("A", 1),), 1e-12)
    assert Result(state, {GMINS[0]: 1.009e-12, GMINS[1]: 0.991e-12}).passed()


def test_gmin_sentinel():
    check_sentinel(0.5e-15 * 1.009, 1e-15, 0.5)
    for amperes in (0.5e-15 * 1.011, 0.5e-15 * 0.989, 0.5e-18, math.nan):
        with pytest.raises(LeakageError, match="did not use that gmin"):
            check_sentinel(amperes, 1e-15, 0.5)


# when strings

def test_when_gives_every_level():
    assert parse_when("!A1&A2&!B1", ["A1", "A2", "B1"], "case") == {"A1": 0, "A2": 1, "B1": 0}
    assert parse_when("B & !A", ["A", "B"], "case") == {"A": 0, "B": 1}


@pytest.mark.parametrize("text, message", [("!A", "leaves out B"), ("A&!A&B", "twice"), ("A&B&C", "C, which is not"),
                                           ("A|B", "or"), ("A&!!B", "garbled"), ("A&&B", "garbled"),
                                           ("A*B", "garbled"), ("", "garbled"), (None, "no when")])
def test_garbled_when_refused(text, message):
    with pytest.raises(LeakageError, match=message):
        parse_when(text, ["A", "B"], "case")


# Liberty reading

def test_leakage_read_in_the_library_unit(known):
    library = read_liberty(SMALL, known)
    assert library.corner.name == "tt"
    assert library.unit == 1e-9
    inverter = library.cells[0]
    assert [state.when for state in inverter.states] == ["!A", "A"]
    assert [state.watts for state in inverter.states] == pytest.approx([0.114e-12, 4.196e-12])
    assert within(4.19625e-12, inverter.states[1].watts)
    nor2 = library.cells[1]
    assert [dict(state.levels) for state in nor2.states] == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                                             {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert library.cells[2].states == []


def test_unit_slip_is_caught(tmp_path, known):
    picowatts = read_liberty(variant(tmp_path, '"1nW"', '"1pW"'), known)
    assert picowatts.cells[0].states[1].watts == pytest.approx(4.196e-15)
    assert not within(4.19625e-12, picowatts.cells[0].states[1].watts)


def test_missing_liberty_refused(tmp_path, known):
    with pytest.raises(LeakageError, match="no Liberty file"):
        read_liberty(tmp_path / "dovik_tt_025C_0v50.lib", known)


@pytest.mark.parametrize("old, new, message", [
    ('  leakage_power_unit : "1nW";\n', "", "no leakage_power_unit"),
    ('"1nW"', '"1 parsec"', "not a power"),
    ("dovik_tt_025C_0v50", "dovik_xx_025C_0v50", "no corner xx"),
    ("dovik_tt_025C_0v50", "dovik_tt_025C_0v80", "does not match"),
    ("value : 0.004196;", "value : 0;", "not a positive power"),
    ("value : 0.004196;", "value : lots;", "not a number"),
    ("value : 0.004196;", "", "no value"),
    ('when : "A";', 'when : "!A";', "given again"),
    ('related_pg_pin : VPWR;\n    }\n    pg_pin', 'related_pg_pin : VPB;\n    }\n    pg_pin', "related_pg_pin VPB"),
    ('when : "A&B";', 'when : "A|B";', "or"),
    ("direction : output;\n      function", "direction : inout;\n      function", "direction 'inout'"),
])
def test_garbled_liberty_refused(tmp_path, known, old, new, message):
    with pytest.raises(LeakageError, match=message):
        read_liberty(variant(tmp_path, old, new), known)


def test_missing_state_refused(tmp_path, known):
    text = SMALL.read_text()
    start = text.index('    leakage_power () {\n      when : "A&B"')
    end = text.index("}\n", start) + 2
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LeakageError, match="3 leakage states of the 4"):
        read_liberty(path, known)


def test_cell_without_leakage_refused(tmp_path, known):
    text = SMALL.read_text()
    start = text.index("    leakage_power () {", text.index("cell (dovik__inv_1)"))
    end = text.index("    pg_pin (VPWR)", start)
    path = tmp_path / "bare.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LeakageError, match="dovik__inv_1: no leakage_power groups"):
        read_liberty(path, known)


@pytest.mark.parametrize("text", ["library (x) { a : 1; ", "library (x) { a : 1 }", "library (x) { a : ; }",
                                  "library (x) { /* open a : 1; }", "library (x) { a : 1; } b : 2;",
                                  "cell (x) { }", "library (x) { g (a b) { } }", "library (x) { a : 1; } }", ""])
def test_garbled_liberty_syntax_refused(text):
    with pytest.raises(LeakageError):
        parse_liberty(text, "case")


# fixtures

def test_fixtures_follow_the_when_levels(known):
    library = read_liberty(SMALL, known)
    lines, states = circuit(library, CASES)
    assert [state.when for state in states] == ["!A", "A", "!A&!B", "!A&B", "A&!B", "A&B"]
    text = "\n".join(lines)
    assert "vs3 s3 0 dc 0.5" in text
    assert "v3_a n3_a 0 dc 0\nv3_b n3_b 0 dc 0.5\nx3 n3_a n3_b 0 0 s3 s3 n3_y dovik__nor2_1" in text
    assert "x1 n1_a 0 0 s1 s1 n1_y dovik__inv_1" in text
    assert "dsentinel 0 sentinel gmin_sentinel" in text


def test_missing_netlist_refused(tmp_path, known):
    library = read_liberty(SMALL, known)
    shutil.copy(CASES / "dovik__inv_1.spice", tmp_path)
    with pytest.raises(LeakageError, match="no extracted netlist for dovik__nor2_1"):
        circuit(library, tmp_path)


@pytest.mark.parametrize("ports, message", [("A B VGND VNB VPB VPWR Y Z", "port Z"), ("A VGND VNB VPB VPWR Y", "no port B")])
def test_netlist_ports_match_liberty(tmp_path, known, ports, message):
    library = read_liberty(SMALL, known)
    shutil.copy(CASES / "dovik__inv_1.spice", tmp_path)
    text = (CASES / "dovik__nor2_1.spice").read_text()
    (tmp_path / "dovik__nor2_1.spice").write_text(text.replace("A B VGND VNB VPB VPWR Y", ports))
    with pytest.raises(LeakageError, match=message):
        circuit(library, tmp_path)


def test_missing_simulator_fails(tmp_path, known, monkeypatch):
    monkeypatch.chdir(ROOT)
    library = read_liberty(SMALL, known)
    with pytest.raises(SpiceError, match="cannot start"):
        leakage_check.simulate(library, CASES, tmp_path, binary="ngspice-nokit")


# command line

def fake_check(ratio):
    def run(path, extracted, folder, timeout):
        library = read_liberty(SMALL, corners(LIMITS))
        state = library.cells[0].states[0]
        return library, [Result(state, {gmin: state.watts * ratio for gmin in GMINS})]
    return run


@pytest.mark.parametrize("ratio, code", [(1.0, 0), (1.0101, 1), (0.9899, 1)])
def test_exit_code_follows_the_limit(monkeypatch, capsys, ratio, code):
    monkeypatch.setattr(leakage_check, "check", fake_check(ratio))
    assert leakage_check.main([str(SMALL)]) == code
    out = capsys.readouterr().out
    assert "dovik__inv_1 !A, liberty 0.114 pW" in out
    assert ("FAIL" in out) is bool(code)


def test_exit_code_on_missing_liberty(tmp_path, capsys):
    assert leakage_check.main([str(tmp_path / "dovik_ss_025C_0v50.lib"), "--out", str(tmp_path)]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_zero_figure_holds_within_the_floor():
    assert within(0.9 * leakage_check.ZERO_FLOOR, 0.0)
    assert within(-0.9 * leakage_check.ZERO_FLOOR, 0.0)
    assert not within(1.1 * leakage_check.ZERO_FLOOR, 0.0)
    assert not within(-1.1 * leakage_check.ZERO_FLOOR, 0.0)
    with pytest.raises(LeakageError):
        within(float("nan"), 0.0)
