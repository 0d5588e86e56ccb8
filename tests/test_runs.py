import pytest

from frame_sizer import runs

LIMITS = "signoff/opamp.limits.toml"


def test_corners_of_the_limits_file():
    names = [corner.name for corner in runs.corners(LIMITS)]
    assert names == ["tt", "slow_hot", "fast_cold", "slow_fast", "fast_slow"]
    slow_hot = runs.corners(LIMITS)[1]
    assert slow_hot.library_lines() == [
        ".lib cornerMOShv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_wcs",
    ]
    assert slow_hot.temp == 85


def test_kit_not_on_the_machine_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(open(LIMITS).read().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(runs.RunError, match="kit 'nokit' is not on this machine"):
        runs.corners(path)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(runs.RunError, match="PDK_ROOT is not set"):
        runs.kit_root()


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(runs.RunError, match="no \\[\\[corner\\]\\]"):
        runs.corners(path)


def test_parse_figures_reads_only_name_value_lines():
    text = "ngspice banner\nidd = -2.5e-4\nv_p1 = 0.8\nsomething else = abc\n"
    assert runs.parse_figures(text) == {"idd": -2.5e-4, "v_p1": 0.8}


DECK = """resistor divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{body}
.endc
.end
"""


def test_deck_prints_its_figure(tmp_path):
    figures = runs.run_deck(DECK.format(body="echo vb = $&v(b)"), tmp_path / "run", expect=["vb"])
    assert figures["vb"] == pytest.approx(0.5)


def test_unparsed_measurement_fails(tmp_path):
    with pytest.raises(runs.RunError, match="printed no vb"):
        runs.run_deck(DECK.format(body="echo vb = not-a-number"), tmp_path / "run", expect=["vb"])


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(runs.RunError, match="ngspice failed"):
        runs.run_deck(DECK.format(body="echo vb = $&v(nowhere)"), tmp_path / "run", expect=["vb"])


def test_nan_figure_fails(tmp_path):
    with pytest.raises(runs.RunError, match="nan for vb"):
        runs.run_deck(DECK.format(body="echo vb = nan"), tmp_path / "run", expect=["vb"])
