"""Shared fixtures. A test that finds no process kit skips as `nokit`, the only skip."""
import os
from pathlib import Path

import pytest


def have_kit():
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech").is_dir()


@pytest.fixture(scope="session")
def kit():
    if not have_kit():
        pytest.skip("nokit")


@pytest.fixture(scope="session")
def cell_gds(kit):
    """af_xnx2_1 drawn into build/ (the place the sign-off and the views refer to)."""
    from afslice import signoff
    return signoff.build_gds("af_xnx2_1")


@pytest.fixture(scope="session")
def cell_pex(cell_gds):
    """Magic extraction of af_xnx2_1 with parasitic capacitance, the netlist the Liberty
    view was characterised from."""
    from afslice import signoff
    return signoff.extracted("af_xnx2_1", cell_gds, parasitics=True)
