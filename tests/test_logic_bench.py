import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic import outside_run  # noqa: E402


def test_outside_run_known_answer():
    errors = [0.5, 0.3, 0.1, 0.02, 0.3]
    assert outside_run(errors, 0.0, 0.5, 0.06) == 2
    assert outside_run(errors, 0.0, 1.0, 0.06) == 3, "twice the gain must count one more"
    assert outside_run([-e for e in errors], 0.0, 0.5, 0.06) == 2, "a negative step counts the same"
    assert outside_run([e + 1.0 for e in errors], 1.0, 0.5, 0.06) == 2, "the settled value is subtracted"
    assert outside_run([0.01, 0.5], 0.0, 0.5, 0.06) == 0


@pytest.mark.parametrize("errors, gain, window", [
    ([], 0.5, 0.06),
    ([0.5, float("nan"), 0.0], 0.5, 0.06),
    ([0.5, 0.4], 0.5, 0.06),
    ([0.5, 0.0], 0.0, 0.06),
    ([0.5, 0.0], 0.5, -0.06),
])
def test_outside_run_refuses(errors, gain, window):
    with pytest.raises(ValueError):
        outside_run(errors, 0.0, gain, window)
