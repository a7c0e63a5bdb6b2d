import intoc  # noqa: F401  (sets one BLAS thread before numpy loads)
import pytest

from benchtools import bench_decks


@pytest.fixture(scope="session")
def netlists():
    return bench_decks(("op", "step", "loop", "noise", "startup", "ramp", "offset"))
