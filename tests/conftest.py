import pytest

from benchtools import netlist_benches


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    return netlist_benches(tmp_path_factory.mktemp("netlists"), ("op", "step", "loop", "noise", "startup"))
