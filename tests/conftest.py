# ----------------------------------------------------------------------------
# conftest.py    Device tables shared by the tests
# ----------------------------------------------------------------------------

import pytest

from lacsa.lut import kits, sweep
from lacsa.lut.__main__ import sizing_geometries

PROCESS = "tt"
TEMP    = 27


@pytest.fixture(scope="session")
def lut_folder(tmp_path_factory):
    """Tables of the committed sizing and the bench's drivers at tt and 27 C, with their mismatch."""
    folder = tmp_path_factory.mktemp("lut")
    geometries = sizing_geometries("sizing/latch_sa.json", "latch_sa", ["benches/stimulus.sp"])
    for device, found in geometries.items():
        sweep.sweep(kits.SKY130, device, PROCESS, TEMP, found, folder)
        sweep.mismatch(kits.SKY130, device, found, folder)
    return folder
