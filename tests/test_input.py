import os
import re
import tomllib
from pathlib import Path

import pytest

from frame_sizer import antenna, cli, opamp, runs, sizer, tables

ROOT = Path(__file__).resolve().parent.parent
BASIS = ROOT / "specs" / "basis.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
TOPOLOGY = ROOT / "specs" / "opamp.toml"
MODELS = Path(*runs.MODEL_DIR) / "models"

# processes, resistor and capacitor corners of the kit on this machine, written out so that a misread library shows
KIT_PROCESSES = "tt, ss, ff, sf, fs"
KIT_RESISTORS = "typ, bcs, wcs"
KIT_CAPACITORS = "typ, bcs, wcs"

# units and bounds of every key of the design basis, with values just past and just inside each bound
SCHEMA = [
    ("modulator", "bandwidth_rad_s", "rad/s", ["0.0", "1.000001e9"], ["1e-9", "1e9"]),
    ("modulator", "oversampling_ratio", "", ["0", "-1", "1024.0"], ["1"]),
    ("modulator", "unity_gain_factor", "", ["0.0", "1000.001"], ["1e-9", "1000.0"]),
    ("supply", "vdd", "V", ["0.0", "10.000001"], ["3.0", "3.6"]),
    ("supply", "vdd_low", "V", ["0.0", "3.3000001"], ["1e-9", "3.3"]),
    ("supply", "vdd_high", "V", ["3.2999999", "10.000001"], ["3.3", "10.0"]),
    ("supply", "temp_min", "C", ["-273.15", "200.000001"], ["-273.14", "85.0"]),
    ("supply", "temp_max", "C", ["-40.000001", "200.000001"], ["-40.0", "200.0"]),
    ("opamp", "load_pf", "pF", ["0.0", "1000.000001"], ["1e-9", "1000.0"]),
    ("opamp", "common_mode_v", "V", ["-1e-9", "3.3000001"], ["0.0", "3.3"]),
    ("opamp", "bias_current_ua", "uA", ["0.0", "1000.000001"], ["1e-9", "1000.0"]),
    ("mux", "load_pf", "pF", ["0.0", "1000.000001"], ["1e-9", "1000.0"]),
    ("mux", "switch_s1_ohm", "ohm", ["0.0", "1000000.1"], ["1e-9", "1e6"]),
    ("mux", "source_ohm", "ohm", ["-1e-9", "1000000001.0"], ["0.0", "1e9"]),
    ("mux", "resolution_bits", "bits", ["0", "33", "20.0"], ["1", "32"]),
    ("margins", "noise_pct", "%", ["-1e-9", "100.0"], ["0.0", "99.999"]),
    ("margins", "phase_margin_deg", "deg", ["-1e-9"], ["0.0"]),
    ("margins", "dc_gain_db", "dB", ["-1e-9"], ["0.0"]),
    ("margins", "supply_current_pct", "%", ["-1e-9", "100.0"], ["0.0", "99.999"]),
    ("margins", "ugb_pct", "%", ["-1e-9", "100.0"], ["0.0", "99.999"]),
    ("margins", "offset_pct", "%", ["-1e-9", "100.0"], ["0.0", "99.999"]),
    ("margins", "area_pct", "%", ["-1e-9", "100.0"], ["0.0", "99.999"]),
    ("sizing", "candidates", "", ["0", "-40", "40.5"], ["1"]),
    ("sizing", "pair_area_um2_per_ua", "um2/uA", ["0.0", "1000000.1"], ["1e-9", "1e6"]),
]
GARBLED = ['"5"', '"5pf"', "true", "nan", "inf", "-inf", "[5.0]", "{ value = 5.0 }"]


def refuse(*args, **kwargs):
    raise AssertionError("reached past the input check")


def edited(text, section, key, value):
    # the line of key in [section] replaced by key = value, or removed when value is None
    lines, current, count = [], None, 0
    for line in text.splitlines():
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        if current == section and re.match(rf"{key}\s*=", line):
            count += 1
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert count == 1
    return "\n".join(lines) + "\n"


def without_section(text, section):
    kept, current = [], None
    for line in text.splitlines():
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        if current != section:
            kept.append(line)
    assert len(kept) < len(text.splitlines())
    return "\n".join(kept) + "\n"


def written(tmp_path, text, name="basis.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def project_keys():
    return [(section, key) for section, values in tomllib.loads(BASIS.read_text()).items() for key in values]


@pytest.fixture
def point_reads(monkeypatch, tmp_path):
    # frame-sizer point with the evaluation replaced, so that only the reading of its inputs runs
    reached = []

    def evaluate(source, limits, basis, folder):
        reached.append(basis)
        return "evaluated\n"

    monkeypatch.setattr(opamp, "point", evaluate)

    def run(basis):
        out = tmp_path / "point.toml"
        status = cli.main(["point", "opamp", "--basis", str(basis), "--out", str(out)])
        return status, reached, out

    return run


def failed_with(capsys, status, out):
    error = capsys.readouterr().err
    assert status == 1
    assert error.startswith("frame-sizer: ")
    assert "Traceback" not in error
    assert not out.exists()
    return error


# a string for a number

@pytest.mark.parametrize(
    "command",
    [
        ["point", "opamp", "--tables", str(tables.DEFAULT_FOLDER)],
        ["size", "opamp", "--workers", "2"],
        ["check", "opamp", "--design", "designs/opamp.toml"],
    ],
    ids=["point", "size", "check"],
)
def test_load_as_a_string_fails_naming_file_key_and_unit(tmp_path, capsys, command):
    path = written(tmp_path, edited(BASIS.read_text(), "opamp", "load_pf", '"5pf"'))
    out = tmp_path / "out.toml"
    options = ["--work", str(tmp_path / "runs")] if command[0] == "check" else ["--out", str(out)]
    status = cli.main(command + ["--basis", str(path)] + options)
    error = failed_with(capsys, status, out)
    assert error == f"frame-sizer: {path}: [opamp] load_pf = '5pf' is not a number in pF, above 0 and at most 1000\n"
    assert not (tmp_path / "runs").exists()


# missing sections

def test_basis_without_margins_names_the_file_and_only_margins(tmp_path, capsys):
    path = written(tmp_path, without_section(BASIS.read_text(), "margins"))
    out = tmp_path / "sized.toml"
    status = cli.main(["size", "opamp", "--basis", str(path), "--out", str(out)])
    assert failed_with(capsys, status, out) == f"frame-sizer: {path}: no [margins]\n"


def test_basis_without_two_sections_names_both(tmp_path, capsys):
    path = written(tmp_path, without_section(without_section(BASIS.read_text(), "margins"), "sizing"))
    out = tmp_path / "sized.toml"
    status = cli.main(["size", "opamp", "--basis", str(path), "--out", str(out)])
    assert failed_with(capsys, status, out) == f"frame-sizer: {path}: no [margins]\n{path}: no [sizing]\n"


@pytest.mark.parametrize("section", ["modulator", "supply", "opamp", "mux", "margins", "sizing"])
def test_every_missing_section_fails(tmp_path, capsys, point_reads, section):
    path = written(tmp_path, without_section(BASIS.read_text(), section))
    status, reached, out = point_reads(path)
    assert failed_with(capsys, status, out) == f"frame-sizer: {path}: no [{section}]\n"
    assert reached == []


def test_section_that_is_not_a_table_fails(tmp_path, capsys, point_reads):
    path = written(tmp_path, "mux = 20.0\n" + without_section(BASIS.read_text(), "mux"))
    status, reached, out = point_reads(path)
    assert failed_with(capsys, status, out) == f"frame-sizer: {path}: [mux] is not a table\n"


def test_sizer_without_margins_fails():
    basis = tomllib.loads(BASIS.read_text())
    del basis["margins"]
    with pytest.raises(sizer.SizingError, match=r"^design basis: no \[margins\]$"):
        sizer.Sizer(TOPOLOGY, basis, LIMITS, "signoff/opamp.toml", "signoff/pending", tables.DEFAULT_FOLDER)


# every key of the basis

def test_project_basis_is_read_whole(point_reads, capsys):
    status, reached, out = point_reads(BASIS)
    assert status == 0, capsys.readouterr().err
    assert reached == [tomllib.loads(BASIS.read_text())]


def test_schema_of_the_test_covers_the_project_basis():
    assert [(section, key) for section, key, *_ in SCHEMA] == project_keys()


@pytest.mark.parametrize("section, key", project_keys())
def test_missing_key_fails(tmp_path, capsys, point_reads, section, key):
    path = written(tmp_path, edited(BASIS.read_text(), section, key, None))
    status, reached, out = point_reads(path)
    assert failed_with(capsys, status, out) == f"frame-sizer: {path}: [{section}] has no {key}\n"
    assert reached == []


def test_unknown_key_fails(tmp_path, capsys, point_reads):
    text = BASIS.read_text().replace("[opamp]\n", "[opamp]\nload_nf = 5000.0\n")
    status, reached, out = point_reads(written(tmp_path, text))
    error = failed_with(capsys, status, out)
    assert error == (
        f"frame-sizer: {tmp_path / 'basis.toml'}: [opamp] load_nf is not a key of the design basis "
        "(known: load_pf, common_mode_v, bias_current_ua)\n"
    )


def test_unknown_section_fails(tmp_path, capsys, point_reads):
    status, reached, out = point_reads(written(tmp_path, BASIS.read_text() + "\n[filter]\norder = 2\n"))
    error = failed_with(capsys, status, out)
    assert error == (
        f"frame-sizer: {tmp_path / 'basis.toml'}: filter is not a section of the design basis "
        "(known: modulator, supply, opamp, mux, margins, sizing)\n"
    )


def schema_cases(position):
    return [(section, key, unit, value) for section, key, unit, *values in SCHEMA for value in values[position]]


def message_start(path, section, key, value):
    return f"{path}: [{section}] {key} = {tomllib.loads(f'value = {value}')['value']!r} is not "


@pytest.mark.parametrize("section, key, unit, value", schema_cases(0))
def test_value_just_past_its_bound_fails(tmp_path, capsys, point_reads, section, key, unit, value):
    path = written(tmp_path, edited(BASIS.read_text(), section, key, value))
    status, reached, out = point_reads(path)
    error = failed_with(capsys, status, out)
    line = next(line for line in error.splitlines() if f"[{section}] {key} = " in line).removeprefix("frame-sizer: ")
    assert line.startswith(message_start(path, section, key, value))
    if unit:
        assert f" in {unit}, " in line
    else:
        assert " in " not in line
    assert reached == []


@pytest.mark.parametrize("section, key, unit, value", schema_cases(1))
def test_value_just_inside_its_bound_is_read(tmp_path, capsys, point_reads, section, key, unit, value):
    path = written(tmp_path, edited(BASIS.read_text(), section, key, value))
    status, reached, out = point_reads(path)
    assert status == 0, capsys.readouterr().err
    assert reached[0][section][key] == tomllib.loads(f"value = {value}")["value"]


@pytest.mark.parametrize("section, key", project_keys())
@pytest.mark.parametrize("value", GARBLED)
def test_value_that_is_not_a_finite_number_fails(tmp_path, capsys, point_reads, section, key, value):
    path = written(tmp_path, edited(BASIS.read_text(), section, key, value))
    status, reached, out = point_reads(path)
    error = failed_with(capsys, status, out)
    assert error.startswith("frame-sizer: " + message_start(path, section, key, value))
    assert len(error.splitlines()) == 1
    assert reached == []


def test_common_mode_bound_follows_the_supply(tmp_path, capsys, point_reads):
    text = edited(edited(BASIS.read_text(), "supply", "vdd", "1.5"), "supply", "vdd_low", "1.4")
    status, reached, out = point_reads(written(tmp_path, text))
    error = failed_with(capsys, status, out)
    assert error == (
        f"frame-sizer: {tmp_path / 'basis.toml'}: [opamp] common_mode_v = 1.65 is not a number in V, "
        "at least 0 and at most [supply] vdd (1.5)\n"
    )


def test_every_problem_of_a_basis_is_named(tmp_path, capsys, point_reads):
    text = edited(edited(BASIS.read_text(), "opamp", "load_pf", '"5pf"'), "sizing", "candidates", None)
    path = written(tmp_path, text)
    status, reached, out = point_reads(path)
    assert failed_with(capsys, status, out).splitlines() == [
        f"frame-sizer: {path}: [opamp] load_pf = '5pf' is not a number in pF, above 0 and at most 1000",
        f"{path}: [sizing] has no candidates",
    ]


def test_basis_that_is_not_text_fails(tmp_path, capsys, point_reads):
    path = tmp_path / "basis.toml"
    path.write_bytes(b"\xff\xfe[opamp]\n")
    status, reached, out = point_reads(path)
    assert failed_with(capsys, status, out).startswith(f"frame-sizer: {path}: ")


# corners of the limits file

def limits_with(tmp_path, old, new, name="limits.toml"):
    text = LIMITS.read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def kit_library():
    return runs.kit_root() / MODELS / "cornerMOShv.lib"


@pytest.mark.parametrize("command", [["point", "opamp"], ["size", "opamp", "--workers", "2"]], ids=["point", "size"])
def test_unknown_process_names_file_corner_and_the_kit_processes(tmp_path, capsys, command):
    path = limits_with(tmp_path, 'process = "sf"', 'process = "xx"')
    out = tmp_path / "out.toml"
    status = cli.main(command + ["--limits", str(path), "--out", str(out)])
    error = failed_with(capsys, status, out)
    assert error == (
        f"frame-sizer: {path}: corner slow_fast has process 'xx', not one of the kit's ({KIT_PROCESSES} in {kit_library()})\n"
    )


def test_tables_stop_at_an_unknown_process(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(tables, "sweep_length", refuse)
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n\n[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 3.3\ntemp = 27\n')
    status = cli.main(["tables", "--limits", str(path), "--out", str(tmp_path / "tables")])
    error = failed_with(capsys, status, tmp_path / "tables")
    assert error == f"frame-sizer: {path}: corner odd has process 'xx', not one of the kit's ({KIT_PROCESSES} in {kit_library()})\n"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('res = "wcs"', 'res = "xx"', f"corner slow_hot has res 'xx', not one of the kit's ({KIT_RESISTORS} in "),
        ('cap = "bcs"', 'cap = "xx"', f"corner fast_cold has cap 'xx', not one of the kit's ({KIT_CAPACITORS} in "),
        ('process = "tt"', 'process = "tt_stat"', f"corner tt has process 'tt_stat', not one of the kit's ({KIT_PROCESSES} in "),
        ('process = "tt"', 'process = "TT"', f"corner tt has process 'TT', not one of the kit's ({KIT_PROCESSES} in "),
        ('process = "tt"', "process = 1", f"corner tt has process 1, not one of the kit's ({KIT_PROCESSES} in "),
        ('process = "tt"\n', "", "corner tt has no process"),
        ('name = "tt"\n', "", "a [[corner]] has no name"),
        ('name = "tt"', "name = 3", "corner name 3 is not a word"),
        ('name = "slow_fast"', 'name = "tt"', "corner tt given more than once"),
        ('process = "ss"\nvdd = 3.3', 'process = "ss"\nvdd = "3.3 V"', "corner slow_hot has vdd = '3.3 V', not a number in V"),
        ("temp = -40", "temp = nan", "corner fast_cold has temp = nan, not a number in C"),
        ("temp = -40", "temp = true", "corner fast_cold has temp = True, not a number in C"),
        ("temp = -40\n", "", "corner fast_cold has temp = None, not a number in C"),
    ],
)
def test_garbled_corner_fails_naming_file_and_corner(tmp_path, old, new, message):
    path = limits_with(tmp_path, old, new)
    with pytest.raises(runs.RunError) as raised:
        runs.corners(path)
    assert str(raised.value).startswith(f"{path}: {message}")


def test_corner_that_is_not_a_table_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\ncorner = ["tt"]\n')
    with pytest.raises(runs.RunError, match=r"corner is not a list of \[\[corner\]\] tables$"):
        runs.corners(path)


def kit_copy(tmp_path, monkeypatch, edit):
    # a kit tree with the installed ngspice start-up file and corner libraries, cornerMOShv.lib edited or dropped
    source = runs.kit_root()
    models = tmp_path / runs.KIT / MODELS
    models.mkdir(parents=True)
    (models.parent / ".spiceinit").symlink_to(source / Path(*runs.MODEL_DIR) / ".spiceinit")
    for name in ("cornerRES.lib", "cornerCAP.lib"):
        (models / name).symlink_to(source / MODELS / name)
    text = edit((source / MODELS / "cornerMOShv.lib").read_text())
    if text is not None:
        (models / "cornerMOShv.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models / "cornerMOShv.lib"


def test_processes_are_read_from_the_kit(tmp_path, monkeypatch):
    path = limits_with(tmp_path, 'process = "sf"', 'process = "zz"')
    kit_copy(tmp_path / "pdk", monkeypatch, lambda text: text + "\n.LIB mos_zz\n.ENDL mos_zz\n.LIB mos_zz_mismatch\n.ENDL mos_zz_mismatch\n")
    assert [corner.process for corner in runs.corners(path)] == ["tt", "ss", "ff", "zz", "fs"]


def test_process_dropped_from_the_kit_fails(tmp_path, monkeypatch):
    def drop(text):
        return re.sub(r"(?ims)^\.LIB mos_sf\b.*?^\.ENDL mos_sf\b[^\n]*\n", "", text)

    library = kit_copy(tmp_path / "pdk", monkeypatch, drop)
    with pytest.raises(runs.RunError) as raised:
        runs.corners(LIMITS)
    assert str(raised.value) == f"{LIMITS}: corner slow_fast has process 'sf', not one of the kit's (tt, ss, ff, fs in {library})"


def test_process_without_its_mismatch_section_fails(tmp_path, monkeypatch):
    def drop(text):
        return re.sub(r"(?ims)^\.LIB mos_ss_mismatch\b.*?^\.ENDL mos_ss_mismatch\b[^\n]*\n", "", text)

    library = kit_copy(tmp_path / "pdk", monkeypatch, drop)
    with pytest.raises(runs.RunError) as raised:
        runs.corners(LIMITS)
    assert str(raised.value) == f"{LIMITS}: corner slow_hot has process 'ss', not one of the kit's (tt, ff, sf, fs in {library})"


def test_kit_without_its_corner_library_fails(tmp_path, monkeypatch):
    library = kit_copy(tmp_path / "pdk", monkeypatch, lambda text: None)
    with pytest.raises(runs.RunError, match=rf"^{re.escape(str(library))}: not readable"):
        runs.corners(LIMITS)


def test_kit_library_without_process_sections_fails(tmp_path, monkeypatch):
    library = kit_copy(tmp_path / "pdk", monkeypatch, lambda text: "* no sections\n")
    with pytest.raises(runs.RunError, match=rf"^{re.escape(str(library))}: no mos_\* section"):
        runs.corners(LIMITS)


# counts of workers and threads

COUNTED = [
    (["tables"], "--workers", (tables, "sweep")),
    (["size", "opamp"], "--workers", (sizer, "size")),
    (["antenna", "opamp"], "--threads", (antenna, "check")),
]


@pytest.mark.parametrize("command, option, target", COUNTED, ids=["tables", "size", "antenna"])
@pytest.mark.parametrize("value", ["0", "-3", "2.5", "two"])
def test_count_that_is_not_a_positive_integer_is_refused(tmp_path, monkeypatch, capsys, command, option, target, value):
    monkeypatch.setattr(*target, refuse)
    with pytest.raises(SystemExit) as raised:
        cli.main(command + [option, value, "--out" if command[0] != "antenna" else "--work", str(tmp_path / "out")])
    assert raised.value.code == 2
    error = capsys.readouterr().err
    assert error.splitlines()[-1] == f"frame-sizer {command[0]}: error: argument {option}: {value} is not a positive integer"


@pytest.mark.parametrize("command, option, target", COUNTED, ids=["tables", "size", "antenna"])
def test_count_of_one_is_taken(tmp_path, monkeypatch, command, option, target):
    taken = []

    def record(*args, **options):
        taken.append(args)
        raise runs.RunError("recorded")

    monkeypatch.setattr(*target, record)
    status = cli.main(command + [option, "1", "--out" if command[0] != "antenna" else "--work", str(tmp_path / "out")])
    assert status == 1
    assert len(taken) == 1 and taken[0][-1] == 1


# help text

def help_of(capsys, command):
    with pytest.raises(SystemExit) as raised:
        cli.main(command + ["--help"])
    assert raised.value.code == 0
    return capsys.readouterr().out


def help_entries(text):
    # each argument's invocation and its help, joined over wrapped lines
    entries, section = [], None
    for line in text.splitlines():
        if re.fullmatch(r"\S.*:", line):
            section = line
            continue
        if section is None or not line.strip():
            continue
        match = re.fullmatch(r"  (\S.*?)(?:\s{2,}(\S.*))?", line)
        if match:
            entries.append([match.group(1), match.group(2) or ""])
        else:
            entries[-1][1] = (entries[-1][1] + " " + line.strip()).strip()
    return {invocation: text for invocation, text in entries if invocation != "-h, --help"}


def commands(capsys):
    usage = help_of(capsys, [])
    return re.search(r"\{([\w,]+)\}", usage).group(1).split(",")


def test_every_command_is_listed(capsys, monkeypatch):
    monkeypatch.setenv("COLUMNS", "100")
    assert commands(capsys) == ["tables", "figures", "point", "size", "check", "spread", "netlist", "layout", "antenna"]


@pytest.mark.parametrize("columns", ["80", "300"])
def test_every_option_says_what_it_does_and_its_default(capsys, monkeypatch, columns):
    monkeypatch.setenv("COLUMNS", columns)
    missing = []
    for command in commands(capsys):
        entries = help_entries(help_of(capsys, [command]))
        assert entries
        for invocation, text in entries.items():
            if not re.search(r"\w+ \w+", text) or not re.search(r"\((default|required)\b", text):
                missing.append(f"{command} {invocation}: {text!r}")
    assert missing == []


@pytest.mark.parametrize(
    "command, option, files",
    [
        ("point", "--out OUT", ["designs/BLOCK.toml"]),
        ("size", "--out OUT", ["designs/BLOCK.toml"]),
        ("netlist", "--out OUT", ["cells/BLOCK.spice", "build/cells/BLOCK.spice"]),
        ("figures", "--out OUT", ["doc/figures"]),
    ],
)
def test_output_option_names_the_committed_file_it_overwrites(capsys, monkeypatch, command, option, files):
    monkeypatch.setenv("COLUMNS", "300")
    entries = help_entries(help_of(capsys, [command]))
    assert "overwrit" in entries[option]
    for name in files:
        assert name in entries[option]
