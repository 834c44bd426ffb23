"""Logic benches: the figure parser, and one run of the controller's benches in Icarus."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rtl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_bench_log_gives_its_failures():
    assert rtl.read_output((CASES / "rtl_bench_ok.txt").read_text(), "failures") == 2


def test_reset_log_gives_its_unknown_bits():
    assert rtl.read_output((CASES / "rtl_reset_ok.txt").read_text(), "unknown_outputs") == 3


@pytest.mark.parametrize("name", ["rtl_bench_garbled.txt", "rtl_bench_miscounted.txt"])
def test_garbled_or_miscounted_log_fails(name):
    with pytest.raises(rtl.RtlError):
        rtl.read_output((CASES / name).read_text(), "failures")


@pytest.mark.parametrize("text", ["", "windows checked: 88\n", "failures = -1\n", "failures = two\n",
                                  "failures: 0\n", "failures = 0\nfailures = 0\n",
                                  "FATAL: drato_model: cannot open x.params\nfailures = 0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(rtl.RtlError):
        rtl.read_output(text, "failures")


def test_missing_figure_in_reset_log_fails():
    with pytest.raises(rtl.RtlError):
        rtl.read_output("checks: 9\n", "unknown_outputs")


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rtl.main(["--params", str(tmp_path / "absent.params")]) == 1


def test_controller_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "drato_cal.sv"
    broken.write_text(rtl.CONTROLLER.read_text().replace("endmodule", "", 1))
    monkeypatch.setattr(rtl, "CONTROLLER", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert rtl.main([]) == 1


def test_benches_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rtl.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
