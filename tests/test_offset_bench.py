"""The offset bench's crossing search and code margin, on a stand-in core with a known offset law."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run(tmp_path, **params):
    """Run benches/offset.sp with the stand-ins read first; return {name: value} and the log."""
    body = (ROOT / "benches/offset.sp").read_text().split("\n", 1)[1]
    body = body.replace("../cells/", f"{ROOT}/cells/").replace(".include drive.inc", f".include {ROOT}/benches/drive.inc")
    values = " ".join(f"{k}={v}" for k, v in params.items())
    deck = f"offset bench test\n.include {CASES}/offset_standin.spice\n.param vdd=1.8\n" + (f".param {values}\n" if values else "") + body
    (tmp_path / "t.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    found = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s+=\s+(-?[\d.]+e[-+]\d+)\s*$", log, re.M)}
    return found, log


def expected_code(vos_design, nut, vos0):
    """The bench's rule: linear between integer codes, extrapolated beyond 0 and 31."""
    law = [nut * math.log(1 + c) + vos0 for c in range(32)]
    if vos_design < law[0]:
        return (vos_design - law[0]) / (law[1] - law[0])
    if vos_design >= law[31]:
        return 31 + (vos_design - law[31]) / (law[31] - law[30])
    i = max(c for c in range(31) if law[c] <= vos_design)
    return i + (vos_design - law[i]) / (law[i + 1] - law[i])


DESIGN = float(re.search(r"let vos_design = (\S+)", (ROOT / "benches/offset.sp").read_text())[1])


@pytest.mark.parametrize("nut, vos0", [(0.036, 0.0), (0.036, 0.02), (0.036, -0.03), (0.025, -0.005)])
def test_margin_follows_the_law(tmp_path, nut, vos0):
    # c near 10; near 5 (margin on the low side); near 23 (high side); beyond 31 (negative margin)
    found, log = run(tmp_path, nut=nut, vos0=vos0)
    c = expected_code(DESIGN, nut, vos0)
    assert found["code_at_design"] == pytest.approx(c, abs=0.02), log[-2000:]
    assert found["code_margin"] == pytest.approx(min(c, 31 - c), abs=0.02)
    assert found["vos_mv"] == pytest.approx(1000 * (nut * math.log(11) + vos0), abs=0.1)
    assert found["step_mv"] == pytest.approx(1000 * nut * math.log(12 / 11), abs=0.1)


def test_no_crossing_fails_by_name(tmp_path):
    found, log = run(tmp_path, gain=0)
    assert "code_margin" not in found and "vos_mv" not in found
    assert re.search(r"meas dc code_margin .* failed!", log)
