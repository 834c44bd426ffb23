"""xhigh_po temperature coefficient: the generated model against the kit's card, in ngspice."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "xhigh_tc.py"
CASES = ROOT / "tests" / "cases"
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined")
KIT = COMBINED / "continuous" / "models_resistors.spice"

TEMPS = (25, 0, 27, 70)
RS = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
TC2 = 2.7e-6
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def generate(kit, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--kit", str(kit), "--out", str(out)],
                          capture_output=True, text=True)


def deck(generated, res, mismatch):
    """One resistor, 0.5 V across it, R printed at each of TEMPS. Only the resistor's includes."""
    inc = lambda name: f".include {COMBINED / name}"
    return "\n".join([
        f"* xhigh_po at res {res}, mismatch {mismatch}",
        f".include {generated}",
        f".param MC_MM_SWITCH={int(mismatch)} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        ".option seed=7",
        inc("continuous/parameters_fet_tt.spice"),
        inc(f"continuous/parameters_res_{res}.spice"),
        inc("continuous/parameters_cap_nom.spice"),
        inc("continuous/models_global.spice"),
        inc("continuous/models_resistors.spice"),
        inc("continuous/models_capacitors.spice"),
        inc("rescap/sky130_fd_pr__model__res.model.spice"),
        "v1 a 0 0.5",
        "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100",
        ".control",
        "set num_threads=1",
        f"foreach t {' '.join(map(str, TEMPS))}",
        "  set temp=$t",
        "  op",
        "  let rmeas = -0.5/v1#branch",
        "  print rmeas",
        "end",
        ".endc",
        ".end",
        ""])


@pytest.fixture(scope="module")
def resistances(tmp_path_factory):
    """R at each of TEMPS for the passive corners and one mismatch sample; two ngspice runs at a time."""
    folder = tmp_path_factory.mktemp("xhigh")
    generated = folder / "xhigh_po_tc.spice"
    done = generate(KIT, generated)
    assert done.returncode == 0, done.stderr
    (folder / ".spiceinit").write_text(SPICEINIT)
    runs = {"nom": ("nom", False), "high": ("high", False), "low": ("low", False), "mm": ("nom", True)}
    results, names = {}, list(runs)
    for pair in (names[:2], names[2:]):
        procs = {}
        for name in pair:
            path = folder / f"{name}.spice"
            path.write_text(deck(generated, *runs[name]))
            procs[name] = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for name, proc in procs.items():
            log = proc.communicate(timeout=120)[0]
            assert proc.returncode == 0, log
            assert not re.search(r"(?im)^\s*(error|fatal)|undefined parameter|formal but", log), log
            values = [float(v) for v in re.findall(r"(?m)^rmeas\s*=\s*(\S+)", log)]
            assert len(values) == len(TEMPS), log
            results[name] = dict(zip(TEMPS, values))
    return results


@pytest.mark.parametrize("res", ["nom", "high", "low"])
def test_coefficient_matches_kit_card(resistances, res):
    tc1 = -1.47e-3 - 5e-7 * RS[res]
    r = resistances[res]
    for t in (0, 27, 70):
        expected = r[25] * (1 + tc1 * (t - 25) + TC2 * (t - 25) ** 2)
        assert r[t] == pytest.approx(expected, rel=1e-3), (res, t)
    # Tight enough to catch a coefficient dropped or counted twice.
    assert r[70] / r[0] == pytest.approx((1 + tc1 * 45 + TC2 * 45**2) / (1 - tc1 * 25 + TC2 * 625), rel=1e-3)


def test_corners_move_sheet_resistance(resistances):
    nom = resistances["nom"][25]
    assert resistances["high"][25] / nom == pytest.approx(2300 / 2000, rel=1e-3)
    assert resistances["low"][25] / nom == pytest.approx(1700 / 2000, rel=1e-3)
    # 100 um of 0.35 um: about 2.58 kOhm a square with the kit's effective width.
    assert 0.70e6 < nom < 0.78e6


def test_mismatch_sample_differs_and_keeps_coefficient(resistances):
    nom, mm = resistances["nom"], resistances["mm"]
    assert 1e-5 < abs(mm[25] / nom[25] - 1) < 0.05
    assert mm[70] / mm[25] == pytest.approx(nom[70] / nom[25], rel=1e-4)


def test_generated_file_names_its_source(tmp_path):
    out = tmp_path / "x.spice"
    assert generate(KIT, out).returncode == 0
    head = out.read_text().split("\n")[:5]
    assert any("tools/xhigh_tc.py" in line and str(KIT) in line and "enerated" in line for line in head)
    text = out.read_text()
    assert text.count("AGAUSS") == 2 and "temper" in text
    assert "sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-(25))" in text


def test_missing_kit_fails(tmp_path):
    done = generate(tmp_path / "nokit" / "models_resistors.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "not found" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_kit_fails(tmp_path):
    done = generate(CASES / "kit_garbled_resistors.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "rbody" in done.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace(".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  other_res "), "subckt"),
    (lambda s: s.replace(".model resbody r tc1", "* .model resbody r tc1"), "resbody"),
    (lambda s: s.replace("tc2 = 2.7e-6 tnom = 25", "tnom = 25"), "tc2"),
    (lambda s: s.replace("rbody t1 t2 resbody r = {rbody*", "rbody t1 t2 resbody r = rbody*"), "rbody"),
])
def test_edited_kit_fails(tmp_path, edit, message):
    kit = tmp_path / "models_resistors.spice"
    text = KIT.read_text()
    edited = edit(text)
    assert edited != text
    kit.write_text(edited)
    done = generate(kit, tmp_path / "out.spice")
    assert done.returncode != 0 and message in done.stderr and done.stderr.startswith("error:")
