import tomllib

import pytest

from frame_sizer import basis as basis_module
from frame_sizer import bias, equations, netlist, opamp, runs, tables

HAND = "tests/cases/opamp_hand.toml"
TT = runs.Corner("tt", "tt", 3.3, 27.0)
COMMON_MODE_V = 1.65


@pytest.fixture(scope="module")
def lookup():
    tables.sweep()
    return tables.Lookup()


@pytest.fixture(scope="module")
def circuit(lookup):
    return bias.solve(opamp.load("designs/opamp.toml"), TT, lookup, 3.3, COMMON_MODE_V, 5e-6)


def rest_op(point, **values):
    # every device of the hand point saturated, then the named quantities
    default = {quantity: 1e-18 for quantity in opamp.QUANTITIES}
    default.update(ids=1e-6, gm=1e-6, gds=1e-12, gmb=0.0, vds=0.5, vdss=0.1)
    devices = {device.name: dict(default) for device in point.devices if device.kind != "rppd"}
    for key, value in values.items():
        name, quantity = key.split("__")
        devices[name][quantity] = value
    return {"idd": 250e-6, "nodes": {"OUTP": 1.65}, "devices": devices}


def step(current, sink=2e-6):
    return {
        "current": current, "sink": sink, "source": 2e-6, "idle_sink": 0.1e-6, "idle_source": 0.1e-6,
        "m6": 1.9e-6, "m8": 1.9e-6, "m6_margin": -0.1, "m8_margin": -0.05,
    }


@pytest.mark.parametrize("first, second", [(3.0e-6, 3.5e-6), (3.5e-6, 3.0e-6)])
def test_slew_takes_the_slower_step_in_either_order(first, second):
    found = equations.slew({"P1": step(first, sink=1e-6), "P2": step(second, sink=1.2e-6)}, 5e-12)
    assert found["slew_v_per_us"] == pytest.approx(3.0e-6 / 5e-12 / 1e6, rel=1e-12)
    assert found["slew_sink_ua"] == pytest.approx(1.0 if first < second else 1.2, rel=1e-12)


def test_slew_without_steps_fails():
    with pytest.raises(ValueError):
        equations.slew({}, 5e-12)


def test_prediction_of_an_ngspice_operating_point_has_no_slew():
    point = opamp.load(HAND)
    prediction, _ = equations.predict(point, rest_op(point), TT, 5e-12)
    assert "slew_v_per_us" not in prediction
    assert "swing_v" in prediction


def test_slew_by_hand_from_the_printed_figures():
    # tt of the committed design point: the driven side's sink and the other output's source, each less the
    # idle device on its own output, into Cout
    printed = tomllib.loads(open("designs/opamp.toml").read())["prediction"]["tt"]
    current = printed["slew_sink_ua"] - printed["slew_idle_source_ua"] + printed["slew_source_ua"] - printed["slew_idle_sink_ua"]
    assert printed["slew_v_per_us"] == pytest.approx(current / printed["cout_pf"], rel=2e-3)
    assert printed["slew_sink_ua"] == pytest.approx(printed["slew_m6_ua"] + printed["m9_ua"], rel=0.02)


def test_slewing_state_matches_an_ngspice_operating_point(circuit, tmp_path):
    # inputs 2 V apart, so that M1 takes the whole tail, and both outputs held at the common mode at rest
    point = circuit.design
    solved = bias.slewing_step(circuit, 1, circuit.current("M0"))
    common = solved["nodes"]["OUTP"]
    names = ("M6_1", "M6C_1", "M9_1", "M8_2", "M8C_2", "M10_2", "M6C_2", "M8C_1")
    control = ["op", "echo i_outp = $&i(voutp)", "echo i_outn = $&i(voutn)"]
    control += [f"echo v_{net.lower()} = $&v(xdut.{net.lower()})" for net in ("P1", "N1", "N2", "Q1", "Q2", "G7_1")]
    control += [f"echo {name.lower()} = $&{opamp._probe(point.device(name))}[ids]" for name in names]
    deck = "\n".join([
        "slewing state",
        *TT.library_lines(),
        netlist.write_plain(point, point.path).rstrip(),
        "vdd vdd 0 3.3",
        f"vcm vcm 0 {COMMON_MODE_V}",
        "ibias vdd ibias 5u",
        "xdut vdd 0 inp inn outp outn vcm ibias opamp",
        f"vinp inp 0 {COMMON_MODE_V - 1}",
        f"vinn inn 0 {COMMON_MODE_V + 1}",
        f"voutp outp 0 {common}",
        f"voutn outn 0 {common}",
        ".temp 27",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"
    figures = runs.run_deck(deck, tmp_path / "op", ["i_outp", "i_outn"] + [name.lower() for name in names])

    for net in ("P1", "N1", "N2", "Q1", "Q2", "G7_1"):
        assert solved["nodes"][net] == pytest.approx(figures[f"v_{net.lower()}"], abs=0.015), net
    for name in names:
        simulated = figures[name.lower()] * point.device(name).count
        assert step_current(circuit, solved, name) == pytest.approx(abs(simulated), rel=0.03), name

    # OUTP sinks and OUTN sources, each current entering the source that holds the output
    assert solved["sink"] - solved["idle_source"] == pytest.approx(-figures["i_outp"], rel=0.03)
    assert solved["source"] - solved["idle_sink"] == pytest.approx(figures["i_outn"], rel=0.03)
    assert solved["current"] == pytest.approx(figures["i_outn"] - figures["i_outp"], rel=0.03)


def step_current(circuit, solved, name):
    volts = {net: circuit.voltage(net) for net in bias.REST_NETS} | solved["nodes"]
    return bias.Step(circuit, volts).current(name)


def test_sinks_leave_saturation_at_the_peak(circuit):
    # with the cascode gates of the design, N1 and Q2 fall so far that M6 and M8 are in triode
    tail, bleed = circuit.current("M0"), circuit.current("M3B")
    ratio = circuit.current("M3") / circuit.current("M6_1")
    solved = bias.slewing_step(circuit, 1, tail)
    assert solved["m6_margin"] < 0 and solved["m8_margin"] < 0
    assert solved["m6"] < 0.7 * (tail - bleed) / ratio


def test_sinks_in_saturation_follow_the_class_ab_form(circuit):
    # raising VCN and lowering VCP leaves room under both cascodes, and the peak current is then
    # the mirrored (I0 - Ib) / r, less the mirror's own error at the larger current
    tail, bleed = circuit.current("M0"), circuit.current("M3B")
    ratio = circuit.current("M3") / circuit.current("M6_1")
    held = dict(circuit.volts)
    try:
        circuit.volts["VCN"] = 2.0
        circuit.volts["VCP"] = 1.2
        solved = bias.slewing_step(circuit, 1, tail)
    finally:
        circuit.volts.clear()
        circuit.volts.update(held)
    assert solved["m6_margin"] > 0 and solved["m8_margin"] > 0
    assert solved["m6"] == pytest.approx((tail - bleed) / ratio, rel=0.1)
    assert solved["m8"] == pytest.approx((tail - bleed) / ratio, rel=0.1)


def test_slewing_step_beyond_the_tables_fails(circuit):
    # a cascode gate below the table's least VDS leaves N1 no voltage inside the tables
    held = circuit.volts["VCN"]
    try:
        circuit.volts["VCN"] = 0.02
        with pytest.raises(bias.BiasError, match="node N1 of a slewing step at tt"):
            bias.slewing_step(circuit, 1, circuit.current("M0"))
    finally:
        circuit.volts["VCN"] = held


def test_slewing_step_without_a_solution_fails(circuit):
    # a tail a thousand times larger than the diode and bleed can carry inside the tables
    with pytest.raises(bias.BiasError, match="node P1 of a slewing step at tt: no solution"):
        bias.slewing_step(circuit, 1, 1000 * circuit.current("M0"))


def test_evaluate_without_the_nmos_table_fails(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in tables.DEFAULT_FOLDER.glob("*.npz"):
        if not path.name.startswith("sg13_hv_nmos_tt"):
            (folder / path.name).symlink_to(path.resolve())
    basis = basis_module.read("specs/basis.toml")
    with pytest.raises(tables.TableError, match="no table for sg13_hv_nmos at tt"):
        opamp.evaluate(opamp.load("designs/opamp.toml"), TT, tables.Lookup(folder), basis)


def test_swing_by_hand():
    # OUTP spans 0.4 V to 2.8 V and OUTN 0.35 V to 2.7 V, so OUTP rises 1.15 V above the common mode and
    # OUTN 1.05 V, each bounded by its own upper edge, and the difference moves twice as far
    point = opamp.load(HAND)
    op = rest_op(
        point,
        M6_1__vds=0.3, M6C_1__vdss=0.1, M6_2__vds=0.25, M6C_2__vdss=0.1,
        M8_1__vds=-0.3, M8C_1__vdss=-0.2, M8_2__vds=-0.4, M8C_2__vdss=-0.2,
    )
    found = equations.output_swing(op, TT)
    assert found["swing_low_v"] == pytest.approx(0.4, abs=1e-12)
    assert found["swing_high_v"] == pytest.approx(2.7, abs=1e-12)
    assert found["swing_v"] == pytest.approx(2 * (1.15 + 1.05), abs=1e-12)


@pytest.mark.parametrize("side", [1, 2])
def test_swing_takes_the_nearer_edge_on_either_side(side):
    # one output's low edge raised to 0.9 V bounds the swing in the direction where it falls
    point = opamp.load(HAND)
    op = rest_op(point, **{f"M6_{side}__vds": 0.8})
    found = equations.output_swing(op, TT)
    low_edge = 0.9
    other = 3.3 - 0.5 - 0.1 - 1.65
    assert found["swing_v"] == pytest.approx(2 * ((1.65 - low_edge) + other), abs=1e-12)
    assert found["swing_low_v"] == pytest.approx(low_edge, abs=1e-12)


@pytest.mark.parametrize("name", ["M6_1", "M8_2"])
def test_swing_is_zero_with_a_device_under_a_cascode_in_triode(name):
    point = opamp.load(HAND)
    op = rest_op(point, **{f"{name}__vds": 0.099})
    assert equations.output_swing(op, TT)["swing_v"] == 0.0
    op = rest_op(point, **{f"{name}__vds": 0.101})
    assert equations.output_swing(op, TT)["swing_v"] > 0.0


def test_swing_of_the_design_point_by_hand(circuit):
    # from the printed operating point at tt: N1 is the VDS of M6_1, and Q1 lies VDS of M8_1 below VDD
    printed = tomllib.loads(open("designs/opamp.toml").read())
    devices = printed["op"]["tt"]
    low = devices["M6_1"]["vds"] + devices["M6C_1"]["vdsat"]
    high = 3.3 - devices["M8_1"]["vds"] - devices["M8C_1"]["vdsat"]
    common = circuit.voltage("OUTP")
    expected = 4 * min(high - common, common - low)
    assert printed["prediction"]["tt"]["swing_v"] == pytest.approx(expected, abs=0.005)
    assert printed["prediction"]["tt"]["swing_low_v"] == pytest.approx(low, abs=0.001)
    assert printed["prediction"]["tt"]["swing_high_v"] == pytest.approx(high, abs=0.001)
