import sys
from pathlib import Path

import pytest

from measure.table import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability_detector  # noqa: E402

BENCH = """ddet in vdet detector
.model detector d(is=1n cjo=5p m=0 n=1 xti=0 eg=0.0001 bv=100)
"""


def test_detector_capacitance_is_replaced():
    text = stability_detector.with_detector(BENCH, "2p")
    assert ".model detector d(is=1n cjo=2p m=0 n=1 xti=0 eg=0.0001 bv=100)" in text.split("\n")
    assert "cjo=5p" not in text


@pytest.mark.parametrize("bench", [BENCH.replace("cjo=5p", "cjo={cdet}"), BENCH + BENCH])
def test_detector_missing_or_twice_fails(bench):
    with pytest.raises(MeasureError):
        stability_detector.with_detector(bench, "2p")
