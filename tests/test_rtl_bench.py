import shutil
import subprocess
from pathlib import Path

from support import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "rtl_bench.sh"


def copy_sources(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_bench(folder):
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder / "out")}
    return subprocess.run(["bash", str(SCRIPT)], cwd=folder, capture_output=True, text=True,
                          env=environment)


# KNOWN ANSWERS

def test_decoder_passes(tmp_path):
    copy_sources(tmp_path)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknowns": 0}


def test_swapped_enables_fail_every_check_of_codes_01_and_10(tmp_path):
    # Codes 01 and 10 are checked 14 times, each with four wrong bits.
    rtl = copy_sources(tmp_path)
    edit(rtl / "mf_decoder.sv", "assign EN_IN  = TM1 & ~TM0;", "assign EN_IN  = ~TM1 & TM0;")
    edit(rtl / "mf_decoder.sv", "assign EN_OUT = ~TM1 & TM0;", "assign EN_OUT = TM1 & ~TM0;")
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 56, "unknowns": 0}


def test_floating_output_counts_as_unknown(tmp_path):
    rtl = copy_sources(tmp_path)
    edit(rtl / "mf_decoder.sv", "assign PDB      = ~PD;", "")
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 28
    assert values["unknowns"] >= 28


def test_unknown_output_after_start_up_counts(tmp_path):
    rtl = copy_sources(tmp_path)
    edit(rtl / "mf_decoder.sv", "assign PD     = TM1 & TM0;", "assign PD     = TM1 & (TM0 | 1'bx);")
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0
    assert values["unknowns"] > 0


# BROKEN RUNS

def test_compile_error_fails(tmp_path):
    rtl = copy_sources(tmp_path)
    shutil.copy(CASES / "mf_decoder_unclosed.sv", rtl / "mf_decoder.sv")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures" not in figures(result.stdout)


def test_missing_figure_fails(tmp_path):
    rtl = copy_sources(tmp_path)
    edit(rtl / "mf_decoder_tb.sv", '$display("unknowns = %0d", unknowns);', "")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "no unknowns" in result.stderr


def test_simulation_that_stops_early_fails(tmp_path):
    rtl = copy_sources(tmp_path)
    edit(rtl / "mf_decoder_tb.sv", '$display("failures = %0d", failures);', "$fatal(1);")
    result = run_bench(tmp_path)
    assert result.returncode != 0
