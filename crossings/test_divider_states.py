import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_states as ds  # noqa: E402

# Modulus outputs of the second and third cells high, as found at ff_hot_low before the change
STUCK = ((1, 0, 0), (1, 0, 1), (1, 0, 1), (0, 0, 0))
ZERO = ((0, 0, 0),) * 4


def periods(rises):
    return [later - earlier for earlier, later in zip(rises, rises[1:])]


# KNOWN ANSWERS
@pytest.mark.parametrize("n", [10, 15, 20, 31])
def test_steady_period_is_n(n):
    rises = ds.output_rises(ZERO, n, 8 * n + 60)
    assert periods(rises)[-3:] == [n] * 3


def test_plain_cell_repeats_the_measured_start():
    rises = ds.output_rises(STUCK, 10, 140, kind="plain")
    assert periods(rises)[:4] == [2, 6, 10, 10]
    assert ds.irregular_periods(rises, 10) == 2


@pytest.mark.parametrize("kind", ["gated", "one-shot"])
def test_cleared_cells_from_the_same_start(kind):
    rises = ds.output_rises(STUCK, 10, 140, kind=kind)
    assert periods(rises)[1:] == [10] * (len(rises) - 2)


def test_gated_cell_from_a_start_the_one_shot_misses():
    late = ((0, 0, 0), (1, 0, 0), (1, 0, 1), (0, 0, 0))
    assert periods(ds.output_rises(late, 10, 140, kind="one-shot"))[0] != 10
    assert periods(ds.output_rises(late, 10, 140))[0] == 10


def test_irregular_count_reads_the_leading_periods():
    assert ds.irregular_periods([0, 10, 20, 30, 40, 50], 10) == 0
    assert ds.irregular_periods([0, 2, 8, 18, 28, 38, 48], 10) == 2
    assert ds.irregular_periods([0, 20, 40, 60, 80], 20) == 0


@pytest.mark.parametrize("n, plain, one_shot", [(10, 2, 1), (20, 3, 1)])
def test_every_start(n, plain, one_shot):
    assert ds.worst(ds.every_state(n, "plain"))[1] == plain
    assert ds.worst(ds.every_state(n, "one-shot"))[1] == one_shot
    assert ds.worst(ds.every_state(n))[1] == 0


# WORST OF UNEQUAL RESULTS
def test_worst_in_both_orders():
    results = [(ZERO, 0), (STUCK, 2)]
    assert ds.worst(results) == (STUCK, 2)
    assert ds.worst(results[::-1]) == (STUCK, 2)


# BAD INPUTS
@pytest.mark.parametrize("n", [7, 32])
def test_ratio_outside_range(n):
    with pytest.raises(ValueError):
        ds.output_rises(ZERO, n, 100)


@pytest.mark.parametrize("state", [ZERO[:3], ((0, 0, 2),) * 4, ((0, 0),) * 4])
def test_garbled_state(state):
    with pytest.raises(ValueError):
        ds.output_rises(state, 10, 100)


def test_unknown_cell_kind():
    with pytest.raises(ValueError):
        ds.output_rises(ZERO, 10, 100, kind="reset")


def test_output_that_never_settles():
    with pytest.raises(ValueError):
        ds.irregular_periods([0, 9, 18, 27, 36, 45], 10)
    with pytest.raises(ValueError):
        ds.irregular_periods([0, 10], 10)
    with pytest.raises(ValueError):
        ds.worst([])


def test_command_fails_on_a_bad_ratio():
    done = subprocess.run([sys.executable, str(Path(ds.__file__)), "5"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "outside" in done.stderr
