import re
from types import SimpleNamespace

import pytest

from frame_sizer import runs, sizer

CORNERS = [runs.Corner("tt", "tt", 3.3, 27.0), runs.Corner("slow_hot", "ss", 3.3, 85.0)]
# the sink width is the eighth variable; its ladder starts 1.0, 1.1, 1.2 um
SINK = 7
REST = (0,) * (len(sizer.VARIABLES) - SINK - 1)
FIRST = (1, 0, 0, 0, 0, 0, 0, 1) + REST
SECOND = (1, 0, 0, 0, 0, 0, 0, 2) + REST
FIT_FIRST = (1.0, 8.0)
FIT_SECOND = (1.5, 8.0)
# the stand-in gives up after this many batches, far past every bound of the search
BATCHES = 2000


class Executor:
    # runs the stand-in evaluation in place of the worker processes
    def __init__(self, evaluation):
        self.evaluation = evaluation
        self.batches = 0

    def map(self, function, tasks):
        self.batches += 1
        if self.batches > BATCHES:
            raise RuntimeError(f"the search asked for more than {BATCHES} batches")
        return [self.evaluation(task[0], task[1].name) for task in tasks]


class StandIn(sizer.Sizer):
    # the search of frame-sizer size over a stand-in evaluation, which reads a candidate's indices and
    # M10 shape from its text
    def __init__(self, budget, refit, rows=()):
        self.topology = SimpleNamespace(path="specs/opamp.toml")
        self.basis, self.folder, self.key = {}, "unused", "unused"
        self.rows = list(rows)
        self.left = []
        self.corners = CORNERS
        self.budget = budget
        self.weight = 100.0
        self.log_lines = []
        self.log = self.log_lines.append
        self.progress = None
        self.clear()
        self.held = set()
        self.refit = refit
        self.path = []

    def text(self, candidate):
        return repr((candidate.indices, candidate.fixed))

    def area(self, candidate):
        return 0.0

    def pair_area(self, candidate):
        return 0.0

    def detector_area(self, candidate):
        return 0.0

    def fixed_source(self, candidate):
        self.path.append((candidate.indices, candidate.fixed))
        return self.refit(candidate.indices, candidate.fixed)


def flipping_refit(indices, fixed):
    # each of the two points fits the M10 shape that makes the other one the cheaper neighbour
    return FIT_SECOND if indices == SECOND else FIT_FIRST if indices == FIRST else fixed


def alternation(text, corner):
    # supply current of the stand-in: the two points are cheaper than every other, and the cheaper of the
    # two changes with the M10 shape
    indices, fixed = eval(text)
    cost = {
        (FIRST, FIT_FIRST): 105.0,
        (SECOND, FIT_FIRST): 104.0,
        (SECOND, FIT_SECOND): 107.0,
        (FIRST, FIT_SECOND): 106.0,
    }.get((indices, fixed), 110.0 + sum(indices))
    return {"idd_ua": cost}, {}, {}


def test_alternating_refit_ends_within_its_bound():
    search = StandIn(budget=500, refit=flipping_refit)
    search.origin = sizer.Candidate(FIRST, FIT_FIRST)
    executor = Executor(alternation)
    point, stopped = search.descend(sizer.Candidate(FIRST, FIT_FIRST), CORNERS[:1], search.judge, executor)
    assert not stopped
    assert (point.indices, point.fixed) == (FIRST, FIT_SECOND)
    assert search.visits <= search.budget
    assert search.path == [(FIRST, FIT_FIRST), (SECOND, FIT_FIRST), (SECOND, FIT_SECOND), (FIRST, FIT_SECOND)]


def test_alternating_refit_stops_at_a_small_count():
    search = StandIn(budget=30, refit=flipping_refit)
    search.origin = sizer.Candidate(FIRST, FIT_FIRST)
    point, stopped = search.settle(sizer.Candidate(FIRST, FIT_FIRST), search.judge, Executor(alternation))
    assert stopped
    assert search.visits <= 30
    assert set(point.results) == {corner.name for corner in CORNERS}
    assert search.log_lines == [
        "size: the search stopped at its count of 30 candidates in the feasible phase and keeps the best point so far"
    ]


NOISE = sizer.Row("noise", "vn_10k_nv", "max", 20.0, 2.0, "binding", "nV/rtHz")
GAIN = sizer.Row("dc_gain", "gain_db", "min", 80.0, 500.0, "binding", "dB")


def unreachable(text, corner):
    # noise is least at the pair's first step and gain greatest at the tail's first step, so that the two
    # best figures come from two candidates, and neither row can be met
    indices, _ = eval(text)
    noise = 10.0 - 3.0 * (indices[1] == 1) + (0.5 if corner == "slow_hot" else 0.0)
    gain = 100.0 + 20.0 * (indices[0] == 2) - (1.0 if corner == "slow_hot" else 0.0)
    return {"idd_ua": 100.0 + sum(indices), "vn_10k_nv": noise, "gain_db": gain}, {}, {}


def test_failure_says_what_was_searched_and_who_reached_each_best_figure():
    search = StandIn(budget=200, refit=lambda indices, fixed: fixed, rows=(NOISE, GAIN))
    start = (1,) + (0,) * (len(sizer.VARIABLES) - 1)
    search.origin = sizer.Candidate(start, FIT_FIRST)
    chosen, _ = search.settle(sizer.Candidate(start, FIT_FIRST), search.judge, Executor(unreachable))
    lines = search.unmet(chosen).splitlines()
    assert re.fullmatch(
        r"no point found that holds every row: the feasible phase looked at \d+ of its 200 candidates \(\d+ evaluated\) "
        r"from the starting point specs/opamp\.toml and found no step that lowers the rows' shortfall; "
        r"the search is local and has not shown that no such point exists",
        lines[0],
    ), lines[0]
    assert "no design point holds" not in "\n".join(lines)
    rows = {line.split(":")[0]: line for line in lines[1:]}
    assert set(rows) == {"noise", "dc_gain"}
    assert rows["noise"].endswith(
        "best figure reached 7.5 nV/rtHz at slow_hot by the starting point with input pair width 4 (evaluated at tt, slow_hot)"
    )
    assert rows["dc_gain"].endswith(
        "best figure reached 119 dB at slow_hot by the starting point with tail current 4 (evaluated at tt, slow_hot)"
    )


def test_failure_at_the_count_says_so():
    search = StandIn(budget=20, refit=lambda indices, fixed: fixed, rows=(NOISE,))
    start = (1,) + (0,) * (len(sizer.VARIABLES) - 1)
    search.origin = sizer.Candidate(start, FIT_FIRST)
    chosen, stopped = search.settle(sizer.Candidate(start, FIT_FIRST), search.judge, Executor(unreachable))
    assert stopped
    first = search.unmet(chosen).splitlines()[0]
    assert " of its 20 candidates " in first and "and stopped at that count" in first
    assert search.visits <= 20


@pytest.mark.parametrize(
    "modulator, wanted",
    [
        ({"bandwidth_rad_s": 1000.0, "oversampling_ratio": 1024, "unity_gain_factor": 6.0}, 6 * 1024 * 2 * 1000 / 6.283185307e6),
        ({"bandwidth_rad_s": 2000.0, "oversampling_ratio": 512, "unity_gain_factor": 6.0}, 6 * 512 * 2 * 2000 / 6.283185307e6),
        ({"bandwidth_rad_s": 1000.0, "oversampling_ratio": 2048, "unity_gain_factor": 6.0}, 6 * 2048 * 2 * 1000 / 6.283185307e6),
    ],
)
def test_unity_gain_target_of_the_modulator(modulator, wanted):
    assert sizer.unity_gain_target(modulator) == pytest.approx(wanted, rel=1e-9)
