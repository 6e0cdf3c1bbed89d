import pytest

from egad.netlist import kit_spice, read_netlist


@pytest.fixture(scope="session")
def kit():
    return read_netlist(kit_spice())
