import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "opamp" / "offset_nets.py"

spec = importlib.util.spec_from_file_location("offset_nets", SCRIPT)
offset_nets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_nets)


def stand_in_offset(ground_1, ground_2, tail_1, tail_2, current=10e-6, load=10e3, gm=100e-6):
    """vos_mv of the stand-ins for an infinite loop gain: the loads hold P1 and P2 equal, so the VSS pieces split
    the tail current unequally, and the bench's feedback puts -vos across the input pair and its TAIL pieces."""
    total = 2 * load + ground_1 + ground_2
    side_1 = 2 * current * (load + ground_2) / total
    side_2 = 2 * current * (load + ground_1) / total
    return ((side_1 - side_2) / gm + side_1 * tail_1 - side_2 * tail_2) * 1e3


def run(tmp_path, netlist, header=None):
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("")
    return subprocess.run([sys.executable, SCRIPT, netlist, header, "--work", tmp_path / "work", "--jobs", "2"],
                          cwd=ROOT, capture_output=True, text=True)


def table(done):
    assert done.returncode == 0, done.stderr
    rows = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 5 and re.fullmatch(r"\d+", words[1]):
            rows[words[0]] = [float(word) for word in words[2:]]
    lead = re.search(r"^leading net (\S+):", done.stdout, re.M)
    return list(rows), rows, lead.group(1)


# ranking on the stand-ins

def test_asymmetric_ground_leads(tmp_path):
    order, rows, lead = table(run(tmp_path, CASES / "offset_nets_ground_leads.spice"))
    assert lead == "VSS" and order == ["VSS", "TAIL", "INP"]
    shorted, removed, alone = rows["VSS"]
    assert removed == pytest.approx(stand_in_offset(50, 10, 10, 20) - stand_in_offset(0, 0, 10, 20), abs=2e-5)
    assert alone == pytest.approx(stand_in_offset(50, 10, 0, 0), abs=2e-5)
    assert rows["INP"][1] == pytest.approx(0, abs=1e-6)


def test_asymmetric_tail_leads(tmp_path):
    order, rows, lead = table(run(tmp_path, CASES / "offset_nets_tail_leads.spice"))
    assert lead == "TAIL" and order == ["TAIL", "VSS", "INP"]
    shorted, removed, alone = rows["TAIL"]
    assert removed == pytest.approx(stand_in_offset(20, 10, 10, 50) - stand_in_offset(20, 10, 0, 0), abs=2e-5)
    assert alone == pytest.approx(stand_in_offset(0, 0, 10, 50), abs=2e-5)


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_greatest_removal_leads_whatever_its_sign(first, second):
    values = {("extracted", ""): 1.0, ("shorted", "a"): 1.0 - first, ("shorted", "b"): 1.0 - second,
              ("alone", "a"): first, ("alone", "b"): second}
    rows = offset_nets.ranking({"a": 1, "b": 1}, values)
    assert rows[0][0] == ("a" if abs(first) > abs(second) else "b")
    assert rows[0][3] == pytest.approx(-0.3)


# netlist handling

def test_wiring_counts_the_resistors_of_each_net():
    nets, others = offset_nets.wiring((CASES / "offset_nets_ground_leads.spice").read_text(), "opamp")
    assert nets == {"vss": 2, "tail": 2, "inp": 1}
    assert others == ["rl1", "rl2", "rbias", "rn1", "rn2"]


def test_shorting_joins_the_pieces_and_drops_their_elements():
    text = ("* t\n.subckt opamp A VSS\nr1 VSS VSS__1 5\nc1 VSS__1 VSS__2 1f\nc2 A VSS__2 1f\n"
            "m1 A A VSS__2 VSS__1 nch w=1u\n.ends\nr9 VSS__1 VSS__2 5\n")
    body = offset_nets.shorted(text, "opamp", {"vss"}).splitlines()
    assert body[2:5] == ["c2 A vss 1f", "m1 A A vss vss nch w=1u", ".ends"]
    assert body[5] == "r9 VSS__1 VSS__2 5"


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0 and not done.stdout
    assert "No such file" in done.stderr


def test_missing_header_fails(tmp_path):
    done = run(tmp_path, CASES / "offset_nets_ground_leads.spice", tmp_path / "absent.spice")
    assert done.returncode != 0 and not done.stdout
    assert "is not a file" in done.stderr


def test_resistor_without_a_value_fails(tmp_path):
    done = run(tmp_path, CASES / "offset_nets_garbled.spice")
    assert done.returncode != 0 and not done.stdout
    assert "cannot read the element line 'rv2 VSS__2 VSS'" in done.stderr


def test_netlist_without_wiring_resistors_fails(tmp_path):
    done = run(tmp_path, CASES / "opamp_op_first_smaller.spice")
    assert done.returncode != 0 and not done.stdout
    assert "no resistor in opamp joins two pieces of one net" in done.stderr


def test_netlist_without_the_cell_fails():
    with pytest.raises(offset_nets.StudyError, match="0 subcircuits opamp"):
        offset_nets.wiring("* t\n.subckt other A B\nr1 A A__1 5\n.ends\n", "opamp")


def test_ngspice_failure_fails(tmp_path):
    done = run(tmp_path, CASES / "offset_nets_no_model.spice")
    assert done.returncode != 0 and not done.stdout
    assert "8 of 8 runs failed" in done.stderr and "ngspice exited with 1" in done.stderr


def test_one_failed_run_withholds_the_table(tmp_path, monkeypatch):
    def simulate(folder, netlist, header, deck, figure, spiceinit):
        if folder.name == "alone_tail":
            raise offset_nets.StudyError("alone_tail: ngspice exited with 1")
        return 0.25

    monkeypatch.setattr(offset_nets, "simulate", simulate)
    with pytest.raises(offset_nets.StudyError, match="1 of 8 runs failed: alone_tail"):
        offset_nets.study(CASES / "offset_nets_ground_leads.spice", tmp_path / "header.spice", SCRIPT.parent / "op.sp",
                          "vos_mv", tmp_path / "work", "opamp", 2)
