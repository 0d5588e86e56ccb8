import math
import shutil

import numpy as np
import pytest

from frame_sizer import bias, cli, opamp, runs, tables

HAND = "tests/cases/opamp_hand.toml"
LIMITS = "signoff/opamp.limits.toml"
TT = runs.Corner("tt", "tt", 3.3, 27.0)
FAST_COLD = runs.Corner("fast_cold", "ff", 3.3, -40.0, "bcs", "bcs")


@pytest.fixture(scope="module")
def lookup():
    tables.sweep()
    return tables.Lookup()


def test_root_of_a_line_by_hand():
    # 2 (x - 0.7): the root is 0.7 V
    assert bias.root(lambda x: 2 * (x - 0.7), 0.0, 3.0, "line") == pytest.approx(0.7, abs=bias.TOLERANCE_V)
    assert bias.root(lambda x: -2 * (x - 0.7), 0.0, 3.0, "line", guess=1.2) == pytest.approx(0.7, abs=bias.TOLERANCE_V)
    assert bias.root(lambda x: (x - 0.7) ** 3, 0.0, 3.0, "cubic", guess=0.1) == pytest.approx(0.7, abs=bias.TOLERANCE_V)


def test_root_of_a_steep_exponential():
    # a diode law over 6 decades, as a current residual
    value = bias.root(lambda x: 1e-15 * math.exp(x / 0.026) - 1e-6, 0.0, 1.5, "diode")
    assert value == pytest.approx(0.026 * math.log(1e9), abs=1e-7)


def test_root_without_a_sign_change_fails():
    with pytest.raises(bias.BiasError, match="no solution between 0 V and 1 V"):
        bias.root(lambda x: x + 1, 0.0, 1.0, "offset")


def test_root_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(bias, "ITERATIONS", 3)
    with pytest.raises(bias.BiasError, match="no convergence within 3 steps"):
        bias.root(lambda x: x**9 - 0.5, 0.0, 1.0, "slow")


@pytest.mark.parametrize("offset, end", [(1.0, 0.0), (-2.0, 1.0)])
def test_an_inner_node_rests_at_the_end_nearer_zero(offset, end):
    # rising residual entirely above zero (root below the span) and entirely below it (root above)
    with pytest.raises(bias.Clamped) as found:
        bias.root(lambda x: x + offset, 0.0, 1.0, "inner", clamp=True)
    assert found.value.value == end


@pytest.mark.parametrize("offset, end", [(2.0, 1.0), (-3.0, 0.0)])
def test_an_inner_node_rests_at_the_end_nearer_zero_on_a_falling_residual(offset, end):
    with pytest.raises(bias.Clamped) as found:
        bias.root(lambda x: offset - x, 0.0, 1.0, "inner", clamp=True)
    assert found.value.value == end


def test_bias_matches_a_whole_circuit_operating_point(lookup, tmp_path):
    # the table-based solution against ngspice's .op of the schematic at two corners
    point = opamp.load("designs/opamp.toml")
    for corner in (TT, FAST_COLD):
        solved = bias.operating_point(point, corner, lookup, 3.3, 1.65, 5e-6, opamp.NODES)
        simulated = opamp.operating_point(point, corner, tmp_path / corner.name, opamp.Surroundings(5.0, 1.65, 5.0))
        for node in opamp.NODES:
            assert solved["nodes"][node] == pytest.approx(simulated["nodes"][node], abs=5e-3), (corner.name, node)
        for name in ("M0", "M1", "M3", "M3B", "M6_1", "M8_1", "M9_1", "M10_1", "MC3", "MC10", "MB2"):
            assert solved["devices"][name]["ids"] == pytest.approx(simulated["devices"][name]["ids"], rel=0.02), (corner.name, name)
            assert solved["devices"][name]["gm"] == pytest.approx(simulated["devices"][name]["gm"], rel=0.02), (corner.name, name)
        assert solved["idd"] == pytest.approx(simulated["idd"], rel=0.01), corner.name


def test_bias_reports_a_node_that_cannot_be_solved(lookup, tmp_path):
    # bleeds of ten times the count sink more than the input pair supplies, so P1 has no voltage inside the tables
    source = tmp_path / "opamp_hand.toml"
    text = open(HAND).read()
    for name in ("M3B", "M4B"):
        entry = text.index(f'name = "{name}"')
        count = text.index("count = 14", entry)
        text = text[:count] + "count = 140" + text[count + len("count = 14"):]
    source.write_text(text)
    point = opamp.load(source)
    with pytest.raises(bias.BiasError, match="node P1 at tt: no solution"):
        bias.operating_point(point, TT, lookup, 3.3, 1.65, 5e-6, opamp.NODES)


def test_bias_needs_one_reference_resistor(lookup, tmp_path):
    source = tmp_path / "opamp_hand.toml"
    text = open(HAND).read()
    entry = text.index('name = "RB"')
    block = text[text.rindex("[[device]]", 0, entry):text.index("[[device]]", entry)]
    source.write_text(text + "\n" + block.replace('name = "RB"', 'name = "RB2"'))
    point = opamp.load(source)
    with pytest.raises(bias.BiasError, match="exactly one rppd, not 2"):
        bias.operating_point(point, TT, lookup, 3.3, 1.65, 5e-6, opamp.NODES)


def test_point_without_tables_fails(tmp_path):
    status = cli.main(["point", "opamp", "--out", str(tmp_path / "p.toml"), "--tables", str(tmp_path / "none")])
    assert status == 1
    assert not (tmp_path / "p.toml").exists()


def table_copy(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables.DEFAULT_FOLDER, folder, ignore=shutil.ignore_patterns("runs"))
    return folder


def truncate(path):
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def rekey(path):
    with np.load(path) as stored:
        members = {name: stored[name] for name in stored.files}
    members["key"] = np.array("0123456789abcdef")
    np.savez(path, **members)


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda folder: truncate(folder / "sg13_hv_pmos_ss_85C.npz"), "sg13_hv_pmos_ss_85C.npz: not a readable table"),
        (lambda folder: rekey(folder / "sg13_hv_nmos_tt_27C.npz"), "swept for key 0123456789abcdef"),
        (lambda folder: (folder / "sg13_hv_nmos_ff_-40C.npz").unlink(), "no table for sg13_hv_nmos at ff_-40C"),
        (lambda folder: (folder / "rppd_wcs_85C.npz").unlink(), "no rppd table at wcs_85C"),
    ],
)
def test_point_stops_on_damaged_tables(lookup, tmp_path, capsys, damage, message):
    folder = table_copy(tmp_path)
    damage(folder)
    status = cli.main(["point", "opamp", "--out", str(tmp_path / "p.toml"), "--tables", str(folder)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "p.toml").exists()


def test_point_evaluates_a_length_between_swept_lengths(lookup, tmp_path, capsys):
    source = tmp_path / "opamp_hand.toml"
    text = open(HAND).read()
    entry = text.index('name = "M9_1"')
    length = text.index("l = 8.0", entry)
    source.write_text(text[:length] + "l = 7.0" + text[length + len("l = 8.0"):])
    status = cli.main(["point", "opamp", "--source", str(source), "--out", str(tmp_path / "p.toml")])
    assert status == 0, capsys.readouterr().err
    point = opamp.load(tmp_path / "p.toml")
    assert point.device("M9_1").l == 7.0
    assert point.tables["prediction"]["tt"]["m9_ua"] > 0


def test_point_stops_on_a_kit_not_on_the_machine(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(open(LIMITS).read().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    status = cli.main(["point", "opamp", "--limits", str(limits), "--out", str(tmp_path / "p.toml")])
    assert status == 1
    assert "kit 'nokit' is not on this machine" in capsys.readouterr().err


def test_span_of_a_node_by_hand(lookup):
    # P1 is the drain of M1 (source TAIL) and of the diode M3 and the bleed M3B, and the gate of M5 and M6
    circuit = bias.solve(opamp.load("designs/opamp.toml"), TT, lookup, 3.3, 1.65, 5e-6)
    tail = circuit.volts["TAIL"]
    low, high = circuit.span("P1", set())
    assert low == pytest.approx(tables.VDS[0], abs=1e-12)
    assert high == pytest.approx(tail - tables.VDS[0], abs=1e-12)
    # with TAIL still searched, only the devices to VSS bound P1
    assert circuit.span("P1", {"TAIL"}) == pytest.approx((tables.VDS[0], tables.VDS[-1]), abs=1e-12)
