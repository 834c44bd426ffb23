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
    # the kit's simulator mode, as signoff runs it: benches/drive.inc stops a deck run without it
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300).stdout
    found = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s+=\s+(-?[\d.]+e[-+]\d+)\s*$", log, re.M)}
    return found, log


def expected_code(vos_design, nut, vos0):
    """The bench's rule: linear between integer codes, extrapolated beyond 0 and 31."""
    law = [nut * math.log((15 + c) / (46 - c)) + vos0 for c in range(32)]
    if vos_design < law[0]:
        return (vos_design - law[0]) / (law[1] - law[0])
    if vos_design >= law[31]:
        return 31 + (vos_design - law[31]) / (law[31] - law[30])
    i = max(c for c in range(31) if law[c] <= vos_design)
    return i + (vos_design - law[i]) / (law[i + 1] - law[i])


X_DESIGN = float(re.search(r"\.param x_design=(\S+)", (ROOT / "benches/offset.sp").read_text())[1])


@pytest.mark.parametrize("nut, vos0", [(0.036, 0.165), (0.036, 0.195), (0.036, 0.14), (0.025, 0.215)])
def test_margin_follows_the_law(tmp_path, nut, vos0):
    # design point near code 15; near 4 (margin on the low side); near 26 (high side); below 0 (negative)
    found, log = run(tmp_path, nut=nut, vos0=vos0)
    # the stand-in core holds VRES at 0.33 V and VRING at the default code's offset above it
    assert found["vring_op"] == pytest.approx(0.33 + vos0 + nut * math.log(31 / 30), abs=1e-3), log[-2000:]
    assert found["vres_op"] == pytest.approx(0.33, abs=1e-3)
    c = expected_code(X_DESIGN * found["vring_op"], nut, vos0)
    assert found["code_at_design"] == pytest.approx(c, abs=0.02), log[-2000:]
    assert found["code_margin"] == pytest.approx(min(c, 31 - c), abs=0.02)
    assert found["vos_design_mv"] == pytest.approx(1000 * X_DESIGN * found["vring_op"], abs=0.01)
    law = [1000 * (nut * math.log((15 + code) / (46 - code)) + vos0) for code in range(32)]
    steps = [b - a for a, b in zip(law[3:28], law[4:29])]
    assert found["span_3_28_mv"] == pytest.approx(law[28] - law[3], abs=0.1)
    assert found["max_step_3_28_mv"] == pytest.approx(max(steps), abs=0.1)
    assert found["min_step_3_28_mv"] == pytest.approx(min(steps), abs=0.1)


def test_no_crossing_fails_by_name(tmp_path):
    found, log = run(tmp_path, gain=0)
    assert "code_margin" not in found and "vos_mv" not in found
    assert re.search(r"meas dc code_margin .* failed!", log)


def test_slow_loop_runs_again(tmp_path):
    # 20 mV decaying with 1 ms moves 0.65 mV over 2.5-3 ms: the bench runs the loop again for 10 ms and
    # takes its working point there, 0.001 mV from the settled one
    found, log = run(tmp_path, slow=0.02, tau="1m")
    assert len(re.findall(r"^vring_25\s+=", log, re.M)) == 2, log[-2000:]
    assert found["drift_mv"] < 0.01
    assert found["vring_op"] == pytest.approx(0.33 + 0.165 + 0.036 * math.log(31 / 30), abs=1e-4)
    c = expected_code(X_DESIGN * found["vring_op"], 0.036, 0.165)
    assert found["code_at_design"] == pytest.approx(c, abs=0.02)


def test_settled_loop_runs_once(tmp_path):
    found, log = run(tmp_path)
    assert len(re.findall(r"^vring_25\s+=", log, re.M)) == 1, log[-2000:]


def test_loop_still_moving_fails_by_name(tmp_path):
    # 200 mV decaying with 5 ms still moves 2.9 mV over 9.5-10 ms
    found, log = run(tmp_path, slow=0.2, tau="5m")
    assert found["drift_mv"] > 0.5
    assert "code_margin" not in found
    assert re.search(r"meas dc code_margin .* failed!", log)
