import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import pytest  # noqa: E402

from ixlib import spice  # noqa: E402

RAW_FAULTS = {"missing": (None, "raw file not found"), "garbled": (b"Title: x\nFlags\n", "garbled header")}


@pytest.fixture(params=list(RAW_FAULTS.values()), ids=list(RAW_FAULTS))
def qcrit_raw_fault(request, monkeypatch):
    """ngspice runs that leave no qcrit.raw or a garbled one; gives the error the reader must raise."""
    written, message = request.param

    def fake_run(deck, name=None, folder=None, **options):
        folder.mkdir(parents=True, exist_ok=True)
        if written is not None:
            (folder / "qcrit.raw").write_bytes(written)
        return {}

    monkeypatch.setattr(spice, "run", fake_run)
    return message
