#-------------------------------------------------------------------------------
# test_margins.py  Margin report: known answers and bad input
#-------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import margins  # noqa: E402
from margins import InputError  # noqa: E402


def project(tmp_path, config="margins_config.toml", locked=("margins_locked.toml",)):
    """A project tree in tmp_path: signoff/ with the case's configuration and limits."""
    signoff = tmp_path / "signoff"
    signoff.mkdir(exist_ok=True)
    for name in locked:
        shutil.copy(os.path.join(CASES, name), signoff / name)
    shutil.copy(os.path.join(CASES, config), signoff / "config.toml")
    return str(signoff / "config.toml")


def run_dir(tmp_path, values_lines, report=None):
    """A run folder build/signoff/conrill with spec/values.csv and, if given, report.json."""
    run = tmp_path / "build" / "signoff" / "conrill"
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("".join(values_lines))
    if report:
        shutil.copy(report, run / "report.json")
    return str(run)


def case_lines():
    with open(os.path.join(CASES, "margins_values.csv")) as f:
        return f.readlines()


def analyse(tmp_path, lines, report=None):
    config = project(tmp_path)
    run = run_dir(tmp_path, lines, report)
    rep = os.path.join(run, "report.json") if report else None
    return margins.analyse(config, os.path.join(run, "spec", "values.csv"), rep)


def line_of(result, row, corner):
    r = next(r for r in result["rows"] if r["name"] == row)
    return next(ln for ln in r["lines"] if ln["corner"] == corner)


#---- known answers ----------------------------------------------------------------

def test_max_row(tmp_path):
    ln = line_of(analyse(tmp_path, case_lines()), "fmin", "tt")
    assert ln["w1"]["value"] == 3.2 and ln["w1"]["margin"] == pytest.approx(0.8)
    assert ln["w1"]["share"] == pytest.approx(0.2)
    assert ln["w2"]["value"] == 3.65 and ln["w2"]["margin"] == pytest.approx(0.35)
    assert ln["move"] == pytest.approx(-0.45)
    assert ln["move_share"] == pytest.approx(-0.5625)
    assert ln["falls"]


def test_min_row(tmp_path):
    ln = line_of(analyse(tmp_path, case_lines()), "fmax", "ss_hot")
    assert ln["w1"]["margin"] == pytest.approx(0.3) and ln["w2"]["margin"] == pytest.approx(0.24)
    assert ln["w2"]["share"] == pytest.approx(0.04)
    assert ln["move"] == pytest.approx(-0.06)
    assert not ln["falls"]


def test_exactly_half_does_not_fall():
    assert not margins.falls_by_half(0.8, 0.4)
    assert margins.falls_by_half(0.8, 0.39)
    assert margins.falls_by_half(0.0, -0.1)
    assert margins.falls_by_half(-0.2, -0.31)
    assert not margins.falls_by_half(0.0, 0.0)


@pytest.mark.parametrize("values", [(0.20, 0.30), (0.30, 0.20)])
def test_max_row_picks_the_highest_in_either_order(values):
    row = {"min": None, "max": 0.37}
    w = margins.worst(row, [(v, "schematic") for v in values])
    assert w["value"] == 0.30 and w["margin"] == pytest.approx(0.07) and w["count"] == 2


@pytest.mark.parametrize("values", [(6.1, 6.3), (6.3, 6.1)])
def test_min_row_picks_the_lowest_in_either_order(values):
    row = {"min": 6.0, "max": None}
    w = margins.worst(row, [(v, "schematic") for v in values])
    assert w["value"] == 6.1 and w["margin"] == pytest.approx(0.1)


@pytest.mark.parametrize("values", [(46.0, 54.5), (54.5, 46.0)])
def test_min_max_row_takes_the_nearer_bound_in_either_order(values):
    row = {"min": 45, "max": 55}
    w = margins.worst(row, [(v, "schematic") for v in values])
    assert w["value"] == 54.5 and w["margin"] == pytest.approx(0.5) and w["bound"] == 55
    assert w["share"] == pytest.approx(0.5 / 55)


def test_both_orders_in_the_table(tmp_path):
    result = analyse(tmp_path, case_lines())
    for row in ("duty", "push"):
        ln = line_of(result, row, "tt")
        assert ln["w1"]["value"] == ln["w2"]["value"]
        assert ln["w1"]["count"] == 2 and ln["move"] == pytest.approx(0)
    assert line_of(result, "duty", "tt")["w1"]["value"] == 54.5
    assert line_of(result, "push", "tt")["w1"]["value"] == 0.30


def test_order_puts_halved_margins_first(tmp_path):
    result = analyse(tmp_path, case_lines())
    binding = [r for r in result["rows"] if not r["stretch"]]
    order = [(r["name"], ln["corner"]) for r, ln in margins.ordered_lines(binding)]
    assert order == [("push", "ss_hot"), ("fmin", "tt"), ("fmin", "ss_hot"), ("fmax", "tt"),
                     ("fmax", "ss_hot"), ("duty", "tt"), ("duty", "ss_hot"), ("push", "tt"), ("power", "tt")]


def test_zero_limit_has_no_share(tmp_path):
    result = analyse(tmp_path, case_lines())
    failures = next(r for r in result["rows"] if r["name"] == "failures")
    assert not failures["wired"] and failures["points"]["tt"]["share"] is None


def test_known_report(tmp_path):
    config = project(tmp_path)
    run = run_dir(tmp_path, case_lines())
    out = tmp_path / "margins.md"
    assert margins.main(["--run", run, "--config", config, "--commit", "c0ffee0", "--date", "2026-01-01",
                         "--no-report", "--out", str(out)]) == 0
    text = out.read_text()
    assert "commit c0ffee0 of 2026-01-01" in text and "do not edit by hand" in text
    assert "| push | ss_hot | ≤ 0.37 /V | 0.31 | 0.06 (16.2 %) | 0.36 | 0.01 (2.7 %) | " \
           "−0.05 (−83.3 %) **falls by more than half** |" in text
    assert "| fmin | tt | ≤ 4 GHz | 3.2 | 0.8 (20.0 %) | 3.65 | 0.35 (8.8 %) | −0.45 (−56.2 %) " \
           "**falls by more than half** |" in text
    assert "| duty | tt | 45 to 55 % | 54.5 (worst of several) | 0.5 (0.9 %) | 54.5 (worst of several) | 0.5 (0.9 %) |" in text
    assert "| failures | tt | ≤ 0 checks | 0 | 0 (—) |" in text
    stretch = text.split("## 4 Stretch rows")[1]
    assert "| jitter_stretch | tt | ≤ 3 ps | 2.5 | 0.5 (16.7 %) | 3.2 | −0.2 (−6.7 %) |" in stretch
    assert "jitter_stretch" not in text.split("## 4 Stretch rows")[0]
    assert text.index("| push | ss_hot |") < text.index("| fmin | tt |") < text.index("| fmin | ss_hot |")


def test_report_names_the_unmeasured(tmp_path):
    lines = [ln for ln in case_lines() if not ln.startswith(("power,", "jitter_stretch,"))]
    result = analyse(tmp_path, lines, os.path.join(CASES, "margins_report.json"))
    rows = {r["name"]: r for r in result["rows"]}
    assert "gave no value" in rows["power"]["unmeasured"]
    assert "gave no value" in rows["jitter_stretch"]["unmeasured"]
    assert result["verdict"] == "FAIL"


#---- bad input --------------------------------------------------------------------

def test_missing_row(tmp_path):
    lines = [ln for ln in case_lines() if not ln.startswith("fmax,")]
    with pytest.raises(InputError, match="row fmax has no value"):
        analyse(tmp_path, lines)


def test_missing_row_that_the_report_passed(tmp_path):
    lines = [ln for ln in case_lines() if not ln.startswith("fmax,")]
    with pytest.raises(InputError, match="row fmax has no value; the report says pass"):
        analyse(tmp_path, lines, os.path.join(CASES, "margins_report.json"))


def test_missing_corner(tmp_path):
    lines = [ln for ln in case_lines() if not ln.startswith("fmax,ss_hot")]
    with pytest.raises(InputError, match="row fmax has no value at ss_hot wire=1"):
        analyse(tmp_path, lines)


def test_missing_wire(tmp_path):
    lines = [ln for ln in case_lines() if not ln.startswith("duty,ss_hot wire=2")]
    with pytest.raises(InputError, match="row duty has no value at ss_hot wire=2"):
        analyse(tmp_path, lines)


@pytest.mark.parametrize("garbled", ["6.2x", "", "nan", "inf", "6,2"])
def test_garbled_value(tmp_path, garbled):
    lines = [ln.replace("fmax,tt wire=2,6.4,", f"fmax,tt wire=2,{garbled},") for ln in case_lines()]
    with pytest.raises(InputError, match="fmax"):
        analyse(tmp_path, lines)


@pytest.mark.parametrize("bad,match", [
    ("fmax,ff_cold wire=1,6.5,GHz,schematic\n", "expected one of"),
    ("fmax,tt wire=3,6.5,GHz,schematic\n", "expected one of"),
    ("nosuchrow,tt wire=1,1.0,GHz,schematic\n", "not in the limits"),
    ("fmax,tt wire=1,6500,MHz,schematic\n", "unit"),
    ("fmax,tt wire=1,6.5,GHz\n", "fields"),
])
def test_line_that_the_limits_do_not_expect(tmp_path, bad, match):
    with pytest.raises(InputError, match=match):
        analyse(tmp_path, case_lines() + [bad])


def test_bad_header(tmp_path):
    lines = ["row,where,value,unit\n"] + case_lines()[1:]
    with pytest.raises(InputError, match="header"):
        analyse(tmp_path, lines)


def test_report_without_spec_check(tmp_path):
    bad = tmp_path / "bad_report.json"
    bad.write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(InputError, match="no spec check"):
        analyse(tmp_path, case_lines(), str(bad))


def test_missing_include(tmp_path):
    config = project(tmp_path, locked=())
    run = run_dir(tmp_path, case_lines())
    with pytest.raises(InputError, match="no such configuration file"):
        margins.analyse(config, os.path.join(run, "spec", "values.csv"))


def test_bad_input_writes_nothing(tmp_path, capsys):
    config = project(tmp_path)
    lines = [ln for ln in case_lines() if not ln.startswith("fmax,ss_hot")]
    run = run_dir(tmp_path, lines)
    out = tmp_path / "margins.md"
    out.write_text("earlier report\n")
    assert margins.main(["--run", run, "--config", config, "--commit", "c0ffee0", "--date", "2026-01-01",
                         "--no-report", "--out", str(out)]) == 2
    assert out.read_text() == "earlier report\n"
    assert sorted(os.listdir(tmp_path)) == ["build", "margins.md", "signoff"]
    assert "row fmax has no value at ss_hot wire=1" in capsys.readouterr().err


def test_no_commit_outside_git(tmp_path):
    config = project(tmp_path)
    run = run_dir(tmp_path, case_lines())
    assert margins.main(["--run", run, "--config", config, "--date", "2026-01-01", "--no-report",
                         "--out", str(tmp_path / "m.md")]) == 2
    assert not (tmp_path / "m.md").exists()


#---- the whole run of commit abe9dfc ------------------------------------------------

def test_whole_run_abe9dfc(tmp_path):
    config = project(tmp_path, config="margins_run_abe9dfc.toml", locked=())
    shutil.copy(os.path.join(ROOT, "signoff", "conrill.limits.toml"), tmp_path / "signoff" / "conrill.limits.toml")
    result = margins.analyse(config, os.path.join(CASES, "margins_run_abe9dfc_values.csv"),
                             os.path.join(CASES, "margins_run_abe9dfc_report.json"))
    ln = line_of(result, "dco_fmax", "ss_hot")
    assert ln["w1"]["value"] == 6.2683 and ln["w2"]["value"] == 6.2457
    assert ln["w2"]["margin"] == pytest.approx(0.2457)
    ln = line_of(result, "dco_overlap", "ss_hot")
    assert ln["w1"]["value"] == 53.75 and ln["w1"]["count"] == 20
    ln = line_of(result, "dco_push", "ff_cold")
    assert ln["w2"]["value"] == 0.364 and ln["w2"]["margin"] == pytest.approx(0.006)
    ln = line_of(result, "ref_duty", "ss_hot")
    assert ln["w2"]["value"] == 49.784 and ln["w2"]["bound"] == 45
    rows = {r["name"]: r for r in result["rows"]}
    assert "there is no [[bench]] named lock" in rows["lock_corners"]["unmeasured"]
    assert "gave no value" in rows["bandwidth"]["unmeasured"]
    assert "gave no value" in rows["model_agreement"]["unmeasured"]
    assert result["verdict"] == "FAIL"


#---- the datasheet's generated blocks ----------------------------------------------

sys.path.insert(0, os.path.join(ROOT, "doc"))
import gen_datasheet  # noqa: E402


def datasheet_args(tmp_path, values_lines):
    config = project(tmp_path, config="margins_run_abe9dfc.toml", locked=())
    shutil.copy(os.path.join(ROOT, "signoff", "conrill.limits.toml"), tmp_path / "signoff" / "conrill.limits.toml")
    run = run_dir(tmp_path, values_lines, os.path.join(CASES, "margins_run_abe9dfc_report.json"))
    (tmp_path / "doc").mkdir(exist_ok=True)
    registers = tmp_path / "doc" / "registers.md"
    registers.write_text("| Addr | Name |\n|---|---|\n| 0x01 | N_INT (section 2) |\n\n"
                         "| Code | State |\n|---|---|\n| 1 | BAND |\n")
    sheet = tmp_path / "doc" / "datasheet.md"
    shutil.copy(os.path.join(ROOT, "doc", "datasheet.md"), sheet)
    return sheet, ["--run", run, "--config", config, "--commit", "abe9dfc", "--date", "2026-12-20",
                   "--pending", os.path.join(ROOT, "signoff", "pending"),
                   "--registers", str(registers),
                   "--datasheet", str(sheet), "--margins", str(tmp_path / "doc" / "margins.md")]


def run_lines():
    with open(os.path.join(CASES, "margins_run_abe9dfc_values.csv")) as f:
        return f.readlines()


def test_datasheet_from_the_run_abe9dfc(tmp_path):
    sheet, args = datasheet_args(tmp_path, run_lines())
    assert gen_datasheet.main(args) == 0
    text = sheet.read_text()
    assert "run of commit abe9dfc of 2026-12-20, verdict SIGNOFF FAIL" in text and "so its figures are superseded" not in text
    assert "| dco_fmax | ≥ 6 GHz | 6.268 (ss_hot) | 6.246 (ss_hot) | 0.2457 (4.1 %) | transistors (schematic) | met |" in text
    assert "| 0x01 | N_INT (the register map, section 2) |" in text and "| 1 | BAND |" in text
    assert "| dco_push | ff_cold | ≤ 0.37 /V |" in text
    assert (tmp_path / "doc" / "margins.md").is_file()
    assert gen_datasheet.main(args) == 0
    assert sheet.read_text() == text


def test_datasheet_unchanged_on_bad_values(tmp_path):
    lines = [ln for ln in run_lines() if not ln.startswith("dco_fmax,ss_hot wire=2")]
    sheet, args = datasheet_args(tmp_path, lines)
    before = sheet.read_text()
    assert gen_datasheet.main(args) == 2
    assert sheet.read_text() == before
    assert not (tmp_path / "doc" / "margins.md").exists()


def test_datasheet_block_without_markers():
    with pytest.raises(InputError, match="'open' must appear once"):
        gen_datasheet.fill("no markers here\n", {"open": ["x"]})
