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
    """Tables of the committed and the hand sizing and the bench's drivers at tt and 27 C, with their mismatch.

    Tests that hold a figure worked out by hand run the hand sizing
    (tests/cases/latch_sa_hand.spice), so that a new committed sizing leaves
    them as they are.
    """
    folder = tmp_path_factory.mktemp("lut")
    geometries = {}
    for path in ("sizing/latch_sa.json", "sizing/latch_sa.hand.json"):
        for device, found in sizing_geometries(path, "latch_sa", ["benches/stimulus.sp"]).items():
            geometries.setdefault(device, [])
            geometries[device] += [size for size in found if size not in geometries[device]]
    for device, found in geometries.items():
        sweep.sweep(kits.SKY130, device, PROCESS, TEMP, found, folder)
        sweep.mismatch(kits.SKY130, device, found, folder)
    return folder
