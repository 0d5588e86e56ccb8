import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
KEY = re.compile(r"[A-Za-z0-9_.*-]+(?::[A-Za-z0-9_.*-]+)+")


def pending_keys(text):
    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def named_keys(text, names):
    """Every token of the form NAME:CHECK or NAME:CHECK:ITEM whose NAME is one of names."""
    found = set()
    for match in KEY.finditer(text):
        key = match.group(0).rstrip(".")
        if key.split(":")[0] in names:
            found.add(key)
    return found


def unknown_keys(text, pending_text, blocks=("opamp", "input_mux")):
    keys = pending_keys(pending_text)
    names = {key.split(":")[0] for key in keys} | set(blocks)
    return sorted(named_keys(text, names) - keys)


def blocks():
    return [path.name.removesuffix(".limits.toml") for path in (ROOT / "signoff").glob("*.limits.toml")]


def test_every_pending_key_in_the_documents_is_a_row():
    pending_text = PENDING.read_text()
    documents = sorted(ROOT.glob("doc/**/*.rst")) + [ROOT / "README.md"]
    assert documents
    assert blocks()
    unknown = {str(path.relative_to(ROOT)): unknown_keys(path.read_text(), pending_text, blocks()) for path in documents}
    assert not {path: keys for path, keys in unknown.items() if keys}


PENDING_CASE = """\
# a comment line
opamp:goals:spec.slew       stretch row missed
input_mux:*                 not built
"""


def test_a_key_that_is_a_row_passes():
    text = "The row is open (pending row opamp:goals:spec.slew). The mux is not built (pending row input_mux:*)."
    assert unknown_keys(text, PENDING_CASE) == []


def test_a_key_that_is_not_a_row_fails():
    text = "The row is open (pending row opamp:slew), and so is opamp:cm_detector."
    assert unknown_keys(text, PENDING_CASE) == ["opamp:cm_detector", "opamp:slew"]


def test_a_narrower_key_under_a_wildcard_row_is_not_a_row():
    assert unknown_keys("see input_mux:spec:ron", PENDING_CASE) == ["input_mux:spec:ron"]


def test_an_empty_pending_list_leaves_no_key_standing():
    assert unknown_keys("the row opamp:goals:spec.slew is open", "# nothing open\n\n") == ["opamp:goals:spec.slew"]
