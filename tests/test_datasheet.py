import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"

specification = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

ARGUMENTS = ["--run", "run", "--records", "records", "--config", "signoff/buffer.toml",
             "--pending", "signoff/pending", "--template", "doc/datasheet.md.in", "--output", "datasheet.md"]


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(CASE, copy)
    return copy


def generate(project, *extra):
    status = datasheet.main(ARGUMENTS + ["--root", str(project)] + list(extra))
    page = (project / "datasheet.md").read_text() if status == 0 else None
    return status, page


def row_cells(page, name):
    for line in page.splitlines():
        if line.startswith(f"| `{name}` |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {name} in the page")


def values_file(project):
    return project / "run" / "spec" / "values.csv"


# KNOWN FIGURES

def test_typical_minimum_and_maximum(project):
    status, page = generate(project)
    assert status == 0
    margin = row_cells(page, "margin")
    assert margin[2] == "at least 50"
    assert margin[3] == "62.25 to 80.5"
    assert margin[4] == "55.5 (ff_hot cload=50p)"
    assert margin[5] == "91 (ss_cold cload=5p)"
    assert margin[6] == "deg"
    assert margin[7] == "extracted core"
    assert margin[8] == "schematic"


def test_worst_in_either_order(project):
    # The noise lines run low, typical, high and the offset lines typical, high, low.
    status, page = generate(project)
    assert status == 0
    noise = row_cells(page, "noise")
    assert noise[3:6] == ["19", "16 (ss_cold)", "22.5 (ff_hot)"]
    offset = row_cells(page, "offset")
    assert offset[2] == "-0.5 to 0.5"
    assert offset[3:6] == ["-0.05", "-0.15 (ff_hot)", "0.03 (ss_cold)"]


def test_reversed_file_gives_the_same_extremes(project):
    path = values_file(project)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    status, page = generate(project)
    assert status == 0
    assert row_cells(page, "margin")[4:6] == ["55.5 (ff_hot cload=50p)", "91 (ss_cold cload=5p)"]
    assert row_cells(page, "offset")[4:6] == ["-0.15 (ff_hot)", "0.03 (ss_cold)"]


def test_rows_go_to_their_tables(project):
    status, page = generate(project)
    assert status == 0
    specification, project_rows, stretch = page.split("\n\n")[4:7]
    assert "`margin`" in specification and "`rejection`" not in specification
    assert "`offset`" in project_rows and "`margin`" not in project_rows
    assert "`rejection`" in stretch


def test_run_cells_and_verdict_are_named(project):
    status, page = generate(project)
    assert status == 0
    assert "from run/spec/values.csv, made by `signoff run signoff/buffer.toml --out run`" in page
    assert "Cells: mf_core extracted with wire R and C, and mf_bias from its schematic." in page
    assert "Verdict: SIGNOFF OPEN." in page
    assert "| ss_cold | ss | 3.15 | -40 | high |" in page


# PENDING ROWS

def test_pending_row_is_printed_with_its_reason(project):
    status, page = generate(project)
    assert status == 0
    agreement = row_cells(page, "agreement")
    assert agreement[3] == "pending"
    assert agreement[7] == "pending: not measured: the model is not fitted yet"


def test_row_missing_and_not_pending_fails(project):
    path = values_file(project)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("noise,")))
    status, _ = generate(project)
    assert status == 1


def test_pending_of_another_configuration_does_not_count(project):
    pending = project / "signoff" / "pending"
    pending.write_text(pending.read_text().replace("buffer:spec:agreement", "other:spec:agreement"))
    status, _ = generate(project)
    assert status == 1


# BROKEN INPUT

def test_missing_values_fail(project):
    values_file(project).unlink()
    status, _ = generate(project)
    assert status == 1


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nnoise,tt,19,nV/rtHz\n",
    "row,where,value,unit,netlist\nnoise,tt,nineteen,nV/rtHz,schematic\n",
    "row,where,value,unit,netlist\nnoise,tt,nan,nV/rtHz,schematic\n",
    "row,where,value,unit,netlist\nnoise,tt,19,nV/rtHz\n",
    "row,where,value,unit,netlist\nnoise,tt,19,uV,schematic\n",
    "row,where,value,unit,netlist\nstranger,tt,1,V,schematic\n",
])
def test_garbled_values_fail(project, text):
    values_file(project).write_text(text)
    status, _ = generate(project)
    assert status == 1


def test_run_without_netlists_fails(project):
    shutil.rmtree(project / "run" / "netlists")
    status, _ = generate(project)
    assert status == 1


def test_sim_run_needs_its_command(project):
    (project / "run" / "report.json").unlink()
    status, _ = generate(project)
    assert status == 1
    command = "signoff sim signoff/buffer.toml loop noise psrr --corner tt,ss_cold,ff_hot --out run"
    status, page = generate(project, "--command", command)
    assert status == 0
    assert f"made by `{command}`" in page
    assert "Verdict: not judged" in page
    assert "No planted fault was run" in page


def test_faults_from_the_report(project):
    status, page = generate(project)
    assert status == 0
    assert row_cells(page, "circuit_cc_one_column") == [
        "`circuit_cc_one_column`", "pass", "caught by spec:margin: 33.8 deg (at least 50) at ff_hot cload=50p"]


def test_report_without_verdict_fails(project):
    (project / "run" / "report.json").write_text('{"checks": {}}')
    status, _ = generate(project)
    assert status == 1


def test_unknown_placeholder_fails(project):
    template = project / "doc" / "datasheet.md.in"
    template.write_text(template.read_text() + "\n{{nothing}}\n")
    status, _ = generate(project)
    assert status == 1


def test_missing_record_fails(project):
    shutil.rmtree(project / "records" / "pd_charge" / "spec" / "pd_charge" / "ff_hot")
    (project / "records" / "pd_charge" / "spec" / "pd_charge" / "ss_cold" / "run.log").write_text("q_entry_pc = 1\n")
    status, _ = generate(project)
    assert status == 1


def test_script_exits_non_zero_on_a_missing_run(project):
    result = subprocess.run([sys.executable, str(SCRIPT), *ARGUMENTS, "--root", str(project), "--run", "nowhere"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "datasheet:" in result.stderr


# MODEL AND RECORD FIGURES

def test_model_figures_by_corner_with_units(project):
    status, page = generate(project)
    assert status == 0
    assert "| Figure | Unit | tt | ff_hot |" in page
    assert row_cells(page, "settle_error_pct") == ["`settle_error_pct`", "%", "4.5", "6"]
    assert row_cells(page, "p1_hz") == ["`p1_hz`", "Hz", "120", "95"]
    assert row_cells(page, "gbw_mhz") == ["`gbw_mhz`", "MHz", "4.1", "5.2"]
    assert row_cells(page, "slew_v_per_us") == ["`slew_v_per_us`", "V/us", "2.5", "3.1"]
    assert row_cells(page, "fit_peak_v") == ["`fit_peak_v`", "V", "1.5", ""]
    assert "`fit_error`" not in page
    assert "TEMP" not in page


def test_wakeup_peaks_from_meas_lines(project):
    status, page = generate(project)
    assert status == 0
    assert row_cells(page, "wakeup_peak_tm1_first_v") == ["`wakeup_peak_tm1_first_v`", "V", "2.3", "1.8"]
    assert row_cells(page, "wakeup_peak_tm0_first_v") == ["`wakeup_peak_tm0_first_v`", "V", "2.25", "1.9"]
    assert "`wakeup_us`" not in page


def test_missing_wakeup_figures_fail(project):
    shutil.rmtree(project / "run" / "spec" / "wakeup")
    status, _ = generate(project)
    assert status == 1


def test_model_pending_when_not_run(project):
    shutil.rmtree(project / "run" / "spec" / "model")
    status, page = generate(project)
    assert status == 0
    assert "Pending: the model is not written." in page


def test_model_neither_run_nor_pending_fails(project):
    shutil.rmtree(project / "run" / "spec" / "model")
    pending = project / "signoff" / "pending"
    pending.write_text("\n".join(line for line in pending.read_text().splitlines()
                                 if not line.startswith(("model", "buffer:spec:agreement"))) + "\n")
    status, _ = generate(project)
    assert status == 1


def test_record_figures_by_corner(project):
    status, page = generate(project)
    assert status == 0
    assert "| Figure | Unit | ss_cold | ff_hot |" in page
    assert row_cells(page, "q_exit_pc") == ["`q_exit_pc`", "pC", "91.7", "58"]
    assert row_cells(page, "entry_dip_mv") == ["`entry_dip_mv`", "mV", "-45", "-42"]
    assert "`n1_low`" not in page
    assert ("From `signoff sim signoff/buffer.toml pd_charge --corner ss_cold,ff_hot` (records/pd_charge), "
            "which `make records` runs, extracted core.") in page


def test_record_on_the_schematic_says_so(project):
    netlists = project / "records" / "pd_charge" / "netlists"
    (netlists / "mf_core.spice").rename(netlists / "mf_core.schematic.spice")
    status, page = generate(project)
    assert status == 0
    assert "which `make records` runs, schematic core." in page


@pytest.mark.parametrize("name, unit", [
    ("z_mhz", "MHz"), ("p2_hz", "Hz"), ("noise_nv", "nV/rtHz"), ("error_uv", "uV"), ("offset_mv", "mV"),
    ("tau_ns", "ns"), ("cc_pf", "pF"), ("rz_kohm", "kOhm"), ("rz_ohm", "Ohm"), ("gain_db", "dB"),
    ("slew_v_per_us", "V/us"), ("slew_rise_v_us", "V/us"), ("settle_us", "us"), ("z_over_gbw", ""),
    ("gm1_us", "uS"), ("gm2_ms", "mS"), ("flow_ms", "ms"),
])
def test_unit_from_suffix(name, unit):
    assert datasheet.unit_of(name) == unit


@pytest.mark.parametrize("value, text", [(313.311, "313.3"), (0.000046, "4.6e-05"), (11781.2, "11781"),
                                         (-0.1477, "-0.1477"), (0, "0")])
def test_number_format(value, text):
    assert datasheet.format_number(value) == text


def test_every_block_extracted_is_named_so():
    assert datasheet.core_text({"mf_bias": "extracted", "mf_core": "extracted"}) == "every block extracted"
    assert datasheet.core_text({"mf_bias": "schematic", "mf_core": "extracted"}) == "extracted core"
    assert datasheet.core_text({"mf_bias": "extracted", "mf_core": "schematic"}) == "schematic core"


def kick_record(project, figures):
    for corner, lines in figures.items():
        folder = project / "records" / "kick" / "spec" / "kick" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(lines)
    shutil.copytree(project / "records" / "pd_charge" / "netlists", project / "records" / "kick" / "netlists")


def test_record_asked_for_by_the_template_is_tabulated(project):
    template = project / "doc" / "datasheet.md.in"
    template.write_text(template.read_text() + "\n{{kick_run}}\n\n{{kick}}\n")
    kick_record(project, {
        "ff_hot": "kick_draw_dip_v = 0.86\nkick_draw_us = 0.15\nkick_push_peak_v = 1.03\nkick_push_us = 0.12\n",
        "ss_cold": "kick_draw_dip_v = 0.84\nkick_draw_us = 0.31\nkick_push_peak_v = 1.05\nkick_push_us = 0.27\n",
    })
    status, page = generate(project)
    assert status == 0
    assert "| Figure | Unit | ss_cold | ff_hot |" in page
    assert row_cells(page, "kick_draw_us") == ["`kick_draw_us`", "us", "0.31", "0.15"]
    assert "signoff sim signoff/buffer.toml kick --corner ss_cold,ff_hot" in page


def test_record_asked_for_but_not_run_fails(project):
    template = project / "doc" / "datasheet.md.in"
    template.write_text(template.read_text() + "\n{{load_range}}\n")
    status, _ = generate(project)
    assert status == 1


def test_record_missing_a_figure_fails(project):
    template = project / "doc" / "datasheet.md.in"
    template.write_text(template.read_text() + "\n{{kick}}\n")
    kick_record(project, {"ss_cold": "kick_draw_dip_v = 0.84\nkick_draw_us = 0.31\nkick_push_peak_v = 1.05\n"})
    status, _ = generate(project)
    assert status == 1


CORNERS = {"corners": [{"name": "tt"}, {"name": "ss_cold"}, {"name": "ff_hot"}]}


def test_swept_record_names_its_corners_and_parameter():
    places = ["ff_hot_cload_200p", "tt_cload_100p", "ss_cold_cload_100p", "tt_cload_200p"]
    ordered = datasheet.ordered_places(dict.fromkeys(places, {}), CORNERS)
    assert ordered == ["tt_cload_100p", "tt_cload_200p", "ss_cold_cload_100p", "ff_hot_cload_200p"]
    command = datasheet.record_command("signoff/buffer.toml", "load_range", ordered, CORNERS)
    assert command == "signoff sim signoff/buffer.toml load_range --corner tt,ss_cold,ff_hot --at cload=100p,200p"


def test_record_of_plain_corners_has_no_sweep():
    command = datasheet.record_command("signoff/buffer.toml", "kick", ["tt", "ff_hot"], CORNERS)
    assert command == "signoff sim signoff/buffer.toml kick --corner tt,ff_hot"


@pytest.mark.parametrize("places", [["nowhere_cload_5p"], ["tt_cload"], ["tt_cload_5p", "tt_vref_1.3"]])
def test_record_folder_that_names_no_run_fails(places):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.record_command("signoff/buffer.toml", "load_range", places, CORNERS)


# CHOPPED MODE

CHOPPED_CASE = ROOT / "tests" / "cases" / "chop_datasheet"
CHOPPED = ["--chopped-run", "chopped_run", "--chopped-config", "signoff/chopped.toml"]


@pytest.fixture
def chopped_project(project):
    shutil.copytree(CHOPPED_CASE, project, dirs_exist_ok=True)
    template = project / "doc" / "datasheet.md.in"
    template.write_text(template.read_text() + "\n{{chopped_run}}\n\n{{chopped_corners}}\n\n{{chopped}}\n")
    return project


def test_chopped_rows_come_from_their_own_run(chopped_project):
    status, page = generate(chopped_project, *CHOPPED)
    assert status == 0
    start = row_cells(page, "chop_start")
    assert start[3] == "8.25"
    assert start[4] == "8.25 (tt full=0)" and start[5] == "12.5 (ss_hot full=0)"
    assert row_cells(page, "chop_ripple")[5] == "0.34 (ss_hot full=0)"
    assert "signoff run signoff/chopped.toml" in page and "SIGNOFF FAIL" in page
    assert "| ss_hot | ss | 3.15 | 85 |" in page


def test_chopped_run_missing_fails(chopped_project):
    shutil.rmtree(chopped_project / "chopped_run")
    status, _ = generate(chopped_project, *CHOPPED)
    assert status == 1


def test_chopped_row_of_another_configuration_fails(chopped_project):
    values = chopped_project / "chopped_run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "margin,tt cload=5p,80.5,deg,extracted\n")
    status, _ = generate(chopped_project, *CHOPPED)
    assert status == 1


def test_template_without_chopped_rows_needs_no_chopped_run(project):
    status, page = generate(project, "--chopped-run", "nowhere")
    assert status == 0 and "chop_" not in page
