import copy

import pytest

from frame_sizer import basis as basis_module
from frame_sizer import bias, design, equations, opamp, runs, tables

HAND = "tests/cases/opamp_hand.toml"
DESIGN = "designs/opamp.toml"
TT = runs.Corner("tt", "tt", 3.3, 27.0)
# the share by which a node capacitance of the equations may differ from the schematic's .ac
SHARE = 0.05


def agrees(predicted, measured):
    return abs(predicted / measured - 1) <= SHARE


def surroundings():
    return opamp.Surroundings.of(basis_module.read("specs/basis.toml"))


def stand_in(point, **values):
    # every capacitance of every device zero, then the named ones in fF
    devices = {
        device.name: {quantity: 0.0 for quantity in opamp.QUANTITIES} for device in point.devices if device.kind != "rppd"
    }
    for key, value in values.items():
        name, quantity = key.split("__")
        devices[name][quantity] = value * 1e-15
    return {"idd": 250e-6, "nodes": {}, "devices": devices}


def femtofarads(point, op, net):
    return equations.Totals(point, op).node_capacitance(net, wiring=False) * 1e15


# one device's capacitances in powers of two, so that the sum names the terms taken
POWERS = {"cgg": 1, "cgsol": 2, "cgdol": 4, "cgbol": 8, "cjd": 16, "cgs": 32, "cjs": 64, "cdd": 128, "cdg": 256}


@pytest.mark.parametrize(
    "name, net, terms",
    [
        ("M5_1", "P1", ("cgg", "cgsol", "cgdol", "cgbol")),
        ("M1", "P1", ("cjd", "cgdol")),
        ("M3", "P1", ("cgg", "cgsol", "cgbol", "cjd", "cdd", "-cdg")),
        ("M6C_1", "N1", ("cjs", "cgs")),
    ],
)
def test_terms_at_a_gate_drain_diode_and_source(name, net, terms):
    point = opamp.load(HAND)
    op = stand_in(point, **{f"{name}__{quantity}": value for quantity, value in POWERS.items()})
    expected = sum(-POWERS[term[1:]] if term[0] == "-" else POWERS[term] for term in terms) * point.device(name).count
    assert femtofarads(point, op, net) == pytest.approx(expected, rel=1e-12)


def without_overlaps(op):
    bare = copy.deepcopy(op)
    for values in bare["devices"].values():
        values.update(cgsol=0.0, cgdol=0.0, cgbol=0.0)
    return bare


def cgg_alone(point, op, net):
    # cgg alone at a gate, the drain and source terms as the landed equations had them
    g = equations.Totals(point, op)
    total = 0.0
    for device in point.devices:
        if device.kind == "rppd":
            continue
        if device.pins["g"] == net:
            total += g(device.name, "cgg")
        if device.pins["d"] == net:
            total += g(device.name, "cjd") + g(device.name, "cgdol")
        if device.pins["s"] == net:
            total += g(device.name, "cjs") + g(device.name, "cgs")
    return total


@pytest.fixture(scope="module")
def table_op():
    point = opamp.load(DESIGN)
    table = basis_module.read("specs/basis.toml")["opamp"]
    op = bias.operating_point(
        point, TT, tables.Lookup(), TT.vdd, table["common_mode_v"], table["bias_current_ua"] * 1e-6, opamp.NODES
    )
    return point, op


@pytest.fixture(scope="module")
def measured_p1(tmp_path_factory):
    found = opamp.node_capacitance(opamp.load(DESIGN), TT, tmp_path_factory.mktemp("p1"), surroundings(), "P1", "P2")
    return found[1e5]


def test_p1_against_the_schematic(table_op, measured_p1):
    point, op = table_op
    predicted = equations.Totals(point, op).node_capacitance("P1", wiring=False)
    print(
        f"P1 at tt: .ac {measured_p1 * 1e15:.2f} fF, equations {predicted * 1e15:.2f} fF "
        f"({predicted / measured_p1 - 1:+.2%}), cgg alone at the gates {cgg_alone(point, op, 'P1') * 1e15:.2f} fF "
        f"({cgg_alone(point, op, 'P1') / measured_p1 - 1:+.2%}), no overlaps "
        f"{femtofarads(point, without_overlaps(op), 'P1'):.2f} fF"
    )
    assert agrees(predicted, measured_p1)


def test_mirror_diode_node_against_the_schematic(tmp_path, table_op):
    # G7_1 holds the M7_1 diode, whose cdg is a quarter of its cgg
    point, op = table_op
    measured = opamp.node_capacitance(point, TT, tmp_path, surroundings(), "G7_1", "G7_2")[1e5]
    predicted = equations.Totals(point, op).node_capacitance("G7_1", wiring=False)
    print(
        f"G7_1 at tt: .ac {measured * 1e15:.2f} fF, equations {predicted * 1e15:.2f} fF "
        f"({predicted / measured - 1:+.2%}), cgg alone at the gates {cgg_alone(point, op, 'G7_1') * 1e15:.2f} fF "
        f"({cgg_alone(point, op, 'G7_1') / measured - 1:+.2%})"
    )
    assert agrees(predicted, measured)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_p1_off_by_two_fails(table_op, measured_p1, factor):
    point, op = table_op
    predicted = equations.Totals(point, op).node_capacitance("P1", wiring=False)
    assert not agrees(predicted * factor, measured_p1)


def test_p1_without_overlaps_fails(table_op, measured_p1):
    point, op = table_op
    assert not agrees(femtofarads(point, without_overlaps(op), "P1") * 1e-15, measured_p1)


@pytest.mark.parametrize("ratio, inside", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_share_just_inside_and_past(ratio, inside):
    assert agrees(ratio * 1e-12, 1e-12) is inside


def test_p1_is_flat_over_the_decades(tmp_path):
    found = opamp.node_capacitance(opamp.load(DESIGN), TT, tmp_path, surroundings(), "P1", "P2")
    assert list(found) == list(opamp.NODE_HZ)
    assert max(found.values()) / min(found.values()) - 1 < 1e-4


def test_source_term_is_nearer_the_schematic_without_the_overlap(tmp_path, table_op):
    # N1 at the M6C_1 source, whose cgs already exceeds the intrinsic charge and the overlap together
    point, op = table_op
    found = opamp.node_capacitance(point, TT, tmp_path, surroundings(), "N1", "N2", (1e7, 1e8), 0.005)
    measured = sum(found.values()) / len(found)
    predicted = equations.Totals(point, op).node_capacitance("N1", wiring=False)
    overlap = equations.Totals(point, op)("M6C_1", "cgsol")
    print(
        f"N1 at tt: .ac {measured * 1e15:.2f} fF, equations {predicted * 1e15:.2f} fF, "
        f"with cgsol at the source {(predicted + overlap) * 1e15:.2f} fF"
    )
    assert abs(predicted - measured) < abs(predicted + overlap - measured)


def fake_run(figures):
    def run_deck(deck, folder, expect=()):
        return dict(figures)
    return run_deck


def flat_figures(values):
    figures = {}
    for k, (frequency, value) in enumerate(zip(opamp.NODE_HZ, values)):
        figures.update({f"hz{k}": frequency, f"c{k}": value})
    return figures


@pytest.mark.parametrize(
    "values, flat",
    [
        ((1e-12, 1e-12, 1e-12, 1.0009e-12), True),
        ((1.0009e-12, 1e-12, 1e-12, 1e-12), True),
        ((1e-12, 1e-12, 1e-12, 1.0011e-12), False),
        ((1.0011e-12, 1e-12, 1e-12, 1e-12), False),
        ((1e-12, 1e-12, 1e-12, 0.0), False),
        ((-1e-12, -1e-12, -1e-12, -1e-12), False),
        ((1e-12, 1e-12, 1e-12, float("inf")), False),
    ],
)
def test_measurement_flatness_just_inside_and_past(tmp_path, monkeypatch, values, flat):
    monkeypatch.setattr(runs, "run_deck", fake_run(flat_figures(values)))
    point = opamp.load(HAND)
    if flat:
        assert list(opamp.node_capacitance(point, TT, tmp_path, surroundings(), "P1", "P2").values()) == list(values)
    else:
        with pytest.raises(runs.RunError, match="not flat"):
            opamp.node_capacitance(point, TT, tmp_path, surroundings(), "P1", "P2")


def test_measurement_fails_at_another_frequency(tmp_path, monkeypatch):
    figures = flat_figures((1e-12,) * 4)
    figures["hz2"] = 1.2e5
    monkeypatch.setattr(runs, "run_deck", fake_run(figures))
    with pytest.raises(runs.RunError, match="ran P1 at 120000 Hz, not 100000 Hz"):
        opamp.node_capacitance(opamp.load(HAND), TT, tmp_path, surroundings(), "P1", "P2")


@pytest.mark.parametrize("net, mirror", [("PX", "P2"), ("P1", "PX")])
def test_measurement_of_a_net_not_in_the_schematic_fails(tmp_path, net, mirror):
    with pytest.raises(design.DesignError, match="no net PX to measure"):
        opamp.node_capacitance(opamp.load(DESIGN), TT, tmp_path, surroundings(), net, mirror)
    assert not any(tmp_path.iterdir())


def test_measurement_deck_drives_both_sides_with_the_signal_off():
    deck = opamp.bench(opamp.load(HAND), TT, opamp.node_control("P1", opamp.NODE_HZ), surroundings(), injected=(("P1", 1), ("P2", -1)))
    lines = deck.splitlines()
    ends = lines.index(".ends opamp")
    assert lines[ends - 2 : ends] == ["iinject0 0 P1 dc 0 ac 1", "iinject1 0 P2 dc 0 ac -1"]
    assert "vsig sig 0 dc 0 ac 0" in lines
    assert "vsig sig 0 dc 0 ac 1" in opamp.bench(opamp.load(HAND), TT, ["op"], surroundings()).splitlines()


def test_ngspice_operating_point_counts_the_gate_bulk_overlap_of_every_finger(tmp_path, monkeypatch):
    decks = []

    def run_deck(deck, folder, expect=()):
        decks.append(deck)
        return {name: 1.0 for name in expect}

    monkeypatch.setattr(runs, "run_deck", run_deck)
    point = opamp.load(HAND)
    op = opamp.operating_point(point, TT, tmp_path, surroundings())
    assert point.device("MB2").ng == 2 and point.device("M3").ng == 1
    assert op["devices"]["MB2"]["cgbol"] == 2.0
    assert op["devices"]["M3"]["cgbol"] == 1.0
    assert op["devices"]["MB2"]["cgsol"] == op["devices"]["MB2"]["cgg"] == 1.0
    assert "echo mb2.cgbol = $&@n.xdut.xmb2_0.nsg13_hv_nmos[lp_cgbov]" in decks[0].splitlines()
