"""Tests of the datasheet generator (bandboost/datasheet.py) on the hand-written case in
tests/cases/datasheet/: known worst values and margins, every limit form, both orders of unequal
values, missing and garbled inputs, a row the report lacks, and the generated first line."""
import shutil
from pathlib import Path

import pytest

from bandboost import datasheet as ds

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    """A copy of the case: run folder, limits and pending list, which a test may damage."""
    dest = tmp_path / "case"
    shutil.copytree(CASE, dest)
    return dest


FAKE_CLI = """# channel FILE (ports 1,2,3,4): 10 MHz to 25 GHz
channel_loss_db_at_12.5ghz = 8.192
channel_causal_share_pct_sdd21 = 0.126
# driver responses: transistors (schematic): drv_bench boost runs at ss, run folder {folder}/spec/blocks/ss/drv
stat_eye_width_ui_code_3 = 0.70
stat_eye_height_mv_code_3 = 140
stat_eye_width_ui_code_4 = 0.72
stat_eye_height_mv_code_4 = 160
stat_eye_width_ui = 0.72
stat_eye_height_mv = 160
model_code_boost = 4
"""


def fake_model_cli(touchstone, inputs):
    """Stands in for the model's command (model_cli_text), which costs seconds a file."""
    assert Path(touchstone).name in ("line_10m.s4p", "line_linear.s4p")
    assert Path(inputs).name == "model_inputs.npz" and Path(inputs).parent.parent.name == "ss"
    return FAKE_CLI.format(folder=Path(inputs).parent.parent.parent.parent.parent.resolve())


@pytest.fixture
def tree(tmp_path):
    """A copy of the project's sources the static parts read, which a test may damage."""
    root = tmp_path / "tree"
    for rel in ["circuits/bandboost_tx.sp", "rtl/bbtx_logic.sv", "rtl/bbtx_pkg.sv", "rtl/bbtx_regs.sv",
                "rtl/bbtx_seq.sv", "docs/wires2x.md", "docs/stat_eye_ss.png"]:
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, root / rel)
    return root


def make(case, root=ROOT):
    return ds.generate(case / "run", "abc1234", "the test case's run", root=root,
                       limits_path=case / "limits.toml", pending_path=case / "pending",
                       model_cli=fake_model_cli, config_path=case / "config.toml")


def results(case):
    run = ds.load_run(case / "run")
    rows, _ = ds.load_limits(case / "limits.toml")
    pending = ds.load_pending(case / "pending")
    return {r.row.name: r for r in (ds.row_result(run, row, pending) for row in rows)}


def cell(res, corner):
    return next(c for c in res.cells if c.corner == corner)


def _row(lo=None, hi=None):
    return ds.Row("r", "blocks", "f", lo, hi, "u", "", False, ("tt", "ss", "ff"))


# ---- margins and worst values ------------------------------------------------------------------------

def test_margin_known_answers():
    # tolerances: exact arithmetic on short decimals, 1e-9 covers binary rounding only
    assert ds.margin(_row(lo=300), 307.9) == pytest.approx(7.9, abs=1e-9)      # lower limit
    assert ds.margin(_row(hi=3), 2.91) == pytest.approx(0.09, abs=1e-9)        # upper limit
    assert ds.margin(_row(hi=3), 3.4) == pytest.approx(-0.4, abs=1e-9)         # missed: negative
    assert ds.margin(_row(lo=47, hi=53), 47.5) == pytest.approx(0.5, abs=1e-9)  # window, low side
    assert ds.margin(_row(lo=47, hi=53), 52.8) == pytest.approx(0.2, abs=1e-9)  # window, high side
    assert ds.margin(_row(lo=0), -1.0) == pytest.approx(-1.0, abs=1e-9)


def test_worst_in_both_orders():
    for values in ([1.0, 2.5, 0.5], [0.5, 2.5, 1.0]):
        assert ds.worst(_row(hi=3), values) == 2.5
        assert ds.worst(_row(lo=0), values) == 0.5
    assert ds.worst(_row(lo=47, hi=53), [52.8, 47.5]) == 52.8
    assert ds.worst(_row(lo=47, hi=53), [47.5, 52.8]) == 52.8
    with pytest.raises(ds.DatasheetError):
        ds.worst(_row(hi=3), [])


def test_limit_text():
    assert ds.limit_text(_row(lo=300)) == ">= 300"
    assert ds.limit_text(_row(hi=3)) == "<= 3"
    assert ds.limit_text(_row(lo=47, hi=53)) == "47 to 53"


# ---- the case's rows -----------------------------------------------------------------------------------

def test_case_rows_known_answers(case):
    res = results(case)
    # lower limit, judged at ss alone; tt and ff are the bench's figures, not judged
    sw = cell(res["swing"], "ss")
    assert sw.judged and sw.worst == 307.9 and sw.margin == pytest.approx(7.9, abs=1e-9)
    assert not cell(res["swing"], "tt").judged and cell(res["swing"], "tt").worst == 318.3
    assert res["swing"].status == "met"
    # window: at ss 48.3, 47.5, 52.8, 49.0 -> 52.8 is nearest a limit (0.2 from 53)
    z = cell(res["zout"], "ss")
    assert z.worst == 52.8 and z.margin == pytest.approx(0.2, abs=1e-9) and len(z.values) == 4
    # upper limit: ss 1.2, 2.91, 0.5 -> 2.91; ff 1.94, 0.68, 3.4 -> 3.4, missed
    assert cell(res["spread"], "ss").worst == 2.91
    assert cell(res["spread"], "ss").margin == pytest.approx(0.09, abs=1e-9)
    assert cell(res["spread"], "ff").margin == pytest.approx(-0.4, abs=1e-9)
    assert res["spread"].status == "**MISSED**"
    # a stretch row missed gates nothing, and says so
    assert res["rl12"].status.startswith("missed (stretch")
    # the row the report lacks, named by pending
    assert res["eye"].status.startswith("pending: the eye row's figure")
    assert cell(res["eye"], "ss").worst is None
    assert cell(res["energy"], "tt").margin == pytest.approx(1.153, abs=1e-9)


def test_values_in_reversed_order_give_the_same_worst(case):
    path = case / "run" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    res = results(case)
    assert cell(res["zout"], "ss").worst == 52.8
    assert cell(res["spread"], "ss").worst == 2.91
    assert cell(res["spread"], "ff").worst == 3.4


def test_sheet_first_line_and_table(case):
    text = make(case)
    first = text.splitlines()[0]
    assert first.startswith("Generated by `bandboost/datasheet.py`")
    assert "signoff run signoff/bandboost.toml" in first and "abc1234" in first
    assert "SIGNOFF FAIL" in first and "2026-12-19" in first and "do not edit" in first
    line = next(ln for ln in text.splitlines() if ln.startswith("| zout |"))
    assert "52.8 (+0.2), worst of 4" in line and "transistors" in line
    line = next(ln for ln in text.splitlines() if ln.startswith("| spread |"))
    assert "3.4 (-0.4)" in line and "MISSED" in line
    line = next(ln for ln in text.splitlines() if ln.startswith("| rl12 (stretch) |"))
    assert "5.63 (-2.37)" in line
    # the boost table, the codes and the open items verbatim
    assert "| ss | -2.9 | -1.73 | -0.73 | 0.44 | 1.52 | 2.75 | 4.54 | 6.06 |" in text
    assert "| termination code (c0..c4), found by the logic | 16 | 26 | 8 |" in text
    assert "datasheet            a key with no colon, printed verbatim" in text
    assert "0.4 ps rms random jitter and 0.5 mV rms noise" in text


# ---- what must fail ------------------------------------------------------------------------------------

def test_row_missing_from_report_fails_unless_pending(case):
    pending = case / "pending"
    pending.write_text("datasheet   not written\n")
    with pytest.raises(ds.DatasheetError, match="row eye"):
        make(case)
    # a glob key names it too
    pending.write_text("bandboost:spec:ey*   left out\n")
    assert "pending: left out" in make(case)


def test_missing_report_fails(case, tmp_path):
    (case / "run" / "report.json").unlink()
    with pytest.raises(ds.DatasheetError, match="no report"):
        make(case)
    out = tmp_path / "sheet.md"
    rc = ds.main([str(case / "run"), "--commit", "abc1234", "--limits", str(case / "limits.toml"),
                  "--pending", str(case / "pending"), "--write", str(out)])
    assert rc != 0 and not out.exists()


def test_main_writes_the_sheet(case, tmp_path, monkeypatch):
    monkeypatch.setattr(ds, "model_cli_text", fake_model_cli)
    out = tmp_path / "sheet.md"
    rc = ds.main([str(case / "run"), "--commit", "abc1234", "--run-name", "x", "--limits",
                  str(case / "limits.toml"), "--pending", str(case / "pending"), "--config", str(case / "config.toml"),
                  "--write", str(out)])
    assert rc == 0 and out.read_text().startswith("Generated by")


@pytest.mark.parametrize("text", ["not json", "{}", '{"verdict": ""}', '{"verdict": "MAYBE"}', '[1, 2]'])
def test_garbled_report_fails(case, text):
    (case / "run" / "report.json").write_text(text)
    with pytest.raises(ds.DatasheetError):
        make(case)


def test_verdict_forms(case):
    report = case / "run" / "report.json"
    report.write_text('{"verdict": "PASS"}')
    assert "verdict SIGNOFF PASS" in make(case).splitlines()[0]
    report.write_text('{"verdict": {"line": "SIGNOFF OPEN: 2 pending", "exit": 0}}')
    assert "verdict SIGNOFF OPEN: 2 pending" in make(case).splitlines()[0]


def test_missing_or_garbled_values_fail(case):
    path = case / "run" / "spec" / "values.csv"
    good = path.read_text()
    path.write_text(good.replace("swing,ss,307.9,", "swing,ss,3o7.9,"))
    with pytest.raises(ds.DatasheetError, match="holds"):
        make(case)
    path.write_text(good + "zout,ss\n")
    with pytest.raises(ds.DatasheetError, match="garbled"):
        make(case)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(ds.DatasheetError, match="not a signoff values.csv"):
        make(case)
    path.unlink()
    with pytest.raises(ds.DatasheetError, match="values.csv"):
        make(case)


def test_garbled_log_line_fails(case):
    log = case / "run" / "spec" / "blocks" / "tt" / "command.log"
    log.write_text(log.read_text().replace("boost_db_code_3 = 2.63", "boost_db_code_3 = 2.6.3"))
    with pytest.raises(ds.DatasheetError, match="garbled figure line"):
        make(case)


def test_a_figure_the_sheet_needs_missing_fails(case):
    log = case / "run" / "spec" / "blocks" / "ss" / "command.log"
    log.write_text(log.read_text().replace("boost_db_code_3 = 0.44\n", ""))
    with pytest.raises(ds.DatasheetError, match="printed no boost_db_code_3"):
        make(case)
    (case / "run" / "spec" / "lane" / "ff" / "command.log").unlink()
    with pytest.raises(ds.DatasheetError, match="no log"):
        make(case)


def test_report_and_log_of_different_runs_fail(case):
    log = case / "run" / "spec" / "blocks" / "ss" / "command.log"
    log.write_text(log.read_text().replace("swing_mvppd = 307.9", "swing_mvppd = 301.2"))
    with pytest.raises(ds.DatasheetError, match="swing at ss"):
        make(case)


def test_unequal_codes_of_the_two_stages_are_shown(case):
    log = case / "run" / "spec" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("code_term = 26", "code_term = 27"))
    assert "26 (lane stage: 27)" in make(case)


def test_a_figure_printed_twice_unequal_fails(case):
    log = case / "run" / "spec" / "blocks" / "tt" / "command.log"
    log.write_text(log.read_text() + "code_term = 17\n")
    with pytest.raises(ds.DatasheetError, match="unequal"):
        make(case)


# ---- the static parts ----------------------------------------------------------------------------------

def test_static_parts_follow_the_sources():
    regs, _ = ds.register_map(ROOT / "rtl" / "bbtx_regs.sv", ROOT / "rtl" / "bbtx_pkg.sv")
    by = {r.name: r for r in regs}
    assert by["TIMEOUT"].address == 0x24
    f = {x.name: x for x in by["TIMEOUT"].fields}
    assert (f["term"].hi, f["term"].lo, f["term"].reset) == (7, 0, 48)
    assert (f["boost"].hi, f["boost"].lo, f["boost"].reset) == (31, 16, 4096)
    assert [x.name for x in by["TRIM270"].fields] == ["ovr_code", "ovr_en", "code"]  # the shared group
    assert {x.name: x.reset for x in by["CTRL"].fields}["idle"] == 1
    _, _, ports = ds.analog_top(ROOT / "circuits" / "bandboost_tx.sp")
    assert ports[0] == "d0" and ports[-2:] == ["vdd", "vss"] and "t270_4" in ports and "ckin180" in ports
    lp = {p.name: p for p in ds.module_ports(ROOT / "rtl" / "bbtx_logic.sv", "bbtx_logic")}
    assert lp["d_o"].width == 16 and lp["d_o"].direction == "output" and lp["reg_addr_i"].width == 8
    assert [m[1] for m in ds.modes(ROOT / "rtl" / "bbtx_pkg.sv")] == ["Data", "Prbs7", "Prbs31", "Pattern"]


def test_expand_ports():
    assert ds.expand_ports("ckin0..270", "") == ["ckin0", "ckin90", "ckin180", "ckin270"]
    assert ds.expand_ports("d0..d2", "") == ["d0", "d1", "d2"]
    assert ds.expand_ports("tK_0..tK_1", "x (K = 0, 90)") == ["t0_0", "t0_1", "t90_0", "t90_1"]
    assert ds.expand_ports("pad_p/n", "") == ["pad_p", "pad_n"]
    with pytest.raises(ds.DatasheetError):
        ds.expand_ports("d0..", "")


def test_register_reset_unlike_the_register_block_fails(case, tree):
    regs = tree / "rtl" / "bbtx_regs.sv"
    regs.write_text(regs.read_text().replace("[7:0] term     RW  48", "[7:0] term     RW  47"))
    with pytest.raises(ds.DatasheetError, match="TIMEOUT.term resets to 48"):
        make(case, tree)


def test_register_table_garbled_or_missing_fails(case, tree):
    regs = tree / "rtl" / "bbtx_regs.sv"
    good = regs.read_text()
    regs.write_text(good.replace("[12:8] code    R   16  the code applied to c0..c4",
                                 "[12:8] code    R   sixteen the code applied to c0..c4"))
    with pytest.raises(ds.DatasheetError, match="no reset value"):
        make(case, tree)
    regs.write_text(good.replace("//   0x2C CYCLES   [31:0]", "//   0x2C CYCLES   [31:]"))
    with pytest.raises(ds.DatasheetError, match="can't read"):
        make(case, tree)
    regs.write_text(good.replace("// Register map", "// The map"))
    with pytest.raises(ds.DatasheetError, match="Register map"):
        make(case, tree)


def test_package_address_not_in_the_table_fails(case, tree):
    pkg = tree / "rtl" / "bbtx_pkg.sv"
    pkg.write_text(pkg.read_text().replace("AddrCycles  = 8'h2C;", "AddrCycles  = 8'h2C;\n  localparam logic [7:0] AddrSpare   = 8'h30;"))
    with pytest.raises(ds.DatasheetError, match="disagree"):
        make(case, tree)


def test_undocumented_analog_port_fails(case, tree):
    top = tree / "circuits" / "bandboost_tx.sp"
    text = top.read_text()
    assert "+ pe_strobe pe iref" in text
    top.write_text(text.replace("+ pe_strobe pe iref", "+ pe_strobe pe spare iref"))
    with pytest.raises(ds.DatasheetError, match="spare"):
        make(case, tree)


def test_wires2x_without_its_table_or_run_line_fails(case, tree):
    w = tree / "docs" / "wires2x.md"
    good = w.read_text()
    w.write_text("\n".join(ln for ln in good.splitlines() if not ln.startswith("|")) + "\n")
    with pytest.raises(ds.DatasheetError, match="no margin table"):
        make(case, tree)
    w.write_text("# a table\n" + good)
    with pytest.raises(ds.DatasheetError, match="run"):
        make(case, tree)
    w.unlink()
    with pytest.raises(ds.DatasheetError, match="wires2x"):
        make(case, tree)


def test_sequence_without_steps_fails(case, tree):
    seq = tree / "rtl" / "bbtx_seq.sv"
    seq.write_text(seq.read_text().replace("//   1. Termination", "//   Termination"))
    with pytest.raises(ds.DatasheetError, match="numbered steps"):
        make(case, tree)


def test_power_figures_by_block(case):
    text = make(case)
    line = next(ln for ln in text.splitlines() if ln.startswith("| blocks.rcal_rep_on_uw"))
    assert "| 5011 | 4620 | 5400 |" in line
    log = case / "run" / "spec" / "blocks" / "tt" / "command.log"
    log.write_text(log.read_text() + "drv_power_predrv_mw = 9.39\n")
    text = make(case)
    line = next(ln for ln in text.splitlines() if ln.startswith("| blocks.drv_power_predrv_mw"))
    assert "| 9.39 | not printed | not printed |" in line


def test_boost_run_energy_known_answer_and_refusals(case):
    # the case's blocks logs print drv_energy_fj_*: at tt 500 + 200 + 100 + 100 + 100 fJ, 1.0 pJ/bit
    run = ds.load_run(case / "run")
    e = ds.boost_run_energy(run, "tt", 5)
    assert e["vdd_cur"] == pytest.approx(0.5) and e["far_cur"] == pytest.approx(0.2)
    assert sum(e.values()) == pytest.approx(1.0)
    with pytest.raises(ds.DatasheetError):  # not the code the log judged
        ds.boost_run_energy(run, "tt", 7)
    log = case / "run" / "spec" / "blocks" / "tt" / "command.log"
    text = log.read_text()
    for bad in (text.replace("drv_energy_fj_mux_cur = 100\n", ""),  # a supply missing
                text.replace("drv_energy_fj_mux_cur = 100", "drv_energy_fj_mux_cur = -100"),  # negative
                text + "drv_energy_fj_vdd_cur = 501\n"):  # printed twice, differently
        log.write_text(bad)
        with pytest.raises(ds.DatasheetError):
            ds.boost_run_energy(ds.load_run(case / "run"), "tt", 5)

def test_sheet_energy_by_supply(case):
    text = make(case)
    assert "By supply, at each corner's boost code (tt 5, ss 6, ff 5)" in text
    row = next(line for line in text.splitlines() if line.startswith("| the driver, tx_drv"))
    assert row.count("0.5") == 3, row
    assert "| sum | 1 | 1 | 1 |" in text


def test_a_log_without_the_energy_by_supply_fails(case, tmp_path):
    # a blocks log that printed no drv_energy_fj_* lines (an older bench): the sheet is refused
    log = case / "run" / "spec" / "blocks" / "tt" / "command.log"
    log.write_text("".join(ln for ln in log.read_text().splitlines(keepends=True) if "drv_energy_fj_" not in ln))
    with pytest.raises(ds.DatasheetError):
        ds.boost_run_energy(ds.load_run(case / "run"), "tt", 5)
    rc = ds.main([str(case / "run"), "--commit", "abc1234", "--run-name", "x", "--limits",
                  str(case / "limits.toml"), "--pending", str(case / "pending"), "--write", str(tmp_path / "s.md")])
    assert rc == 1 and not (tmp_path / "s.md").exists()


def test_an_unfinished_run_is_named_so_and_needs_its_reason(case):
    (case / "run" / "report.json").unlink()
    with pytest.raises(ds.DatasheetError):  # no report and no reason
        make(case)
    with pytest.raises(ds.DatasheetError):  # an empty reason
        ds.generate(case / "run", "abc1234", "x", limits_path=case / "limits.toml",
                    pending_path=case / "pending", model_cli=fake_model_cli, unfinished=" ",
                    config_path=case / "config.toml")
    text = ds.generate(case / "run", "abc1234", "x", limits_path=case / "limits.toml",
                       pending_path=case / "pending", model_cli=fake_model_cli,
                       unfinished="its faults stage still running", config_path=case / "config.toml")
    first = text.splitlines()[0]
    assert first.startswith("Generated by") and "none yet" in first and "faults stage still running" in first


def test_unfinished_with_a_report_fails(case):
    with pytest.raises(ds.DatasheetError):
        ds.generate(case / "run", "abc1234", "x", limits_path=case / "limits.toml",
                    pending_path=case / "pending", model_cli=fake_model_cli, unfinished="why")


# ---- the model's command on a chip team's channel --------------------------------------------------

def test_sheet_shows_the_model_command_on_both_channel_files(case):
    text = make(case)
    assert "### The model on a chip team's channel" in text
    assert text.count("channel_loss_db_at_12.5ghz = 8.192") == 2
    # the chosen code's lines are shown, the other codes' are not; the run folder is named RUN
    assert "stat_eye_width_ui_code_4 = 0.72" in text and "stat_eye_width_ui_code_3" not in text
    assert "run folder RUN/spec/blocks/ss/drv" in text


def test_model_cli_text_runs_the_command_and_fails_on_a_missing_input(tmp_path):
    import numpy as np

    from bandboost import model

    sys_path = str(ROOT / "tests")
    import sys
    if sys_path not in sys.path:
        sys.path.insert(0, sys_path)
    from test_model import step

    f = np.linspace(1e8, 3e10, 60)
    z = np.full(f.size, 100.0 + 0j)
    npz = model.save_inputs(tmp_path / "model_inputs.npz", {0: step(0, ramp_s=70e-12), 1: step(1, ramp_s=10e-12)},
                            {0: (f, z), 1: (f, z)}, corner="ss", source="test responses")
    text = ds.model_cli_text(ROOT / "tests/cases/touchstone/line_linear.s4p", npz)
    lines = text.splitlines()
    first_choice = next(i for i, l in enumerate(lines) if l.startswith("stat_eye_"))
    # the channel's figures and the repair's warning come before the eyes
    assert any(l.startswith("# warning: not causal") for l in lines[:first_choice])
    assert any(l.startswith("channel_loss_db_at_12.5ghz") for l in lines[:first_choice])
    assert "model_code_boost = " in text
    with pytest.raises(ds.DatasheetError, match="no driver responses"):
        ds.model_cli_text(ROOT / "tests/cases/touchstone/line_10m.s4p", tmp_path / "none.npz")
    with pytest.raises(ds.DatasheetError, match="no channel file"):
        ds.model_cli_text(tmp_path / "none.s4p", npz)
    garbled = tmp_path / "garbled.s4p"
    garbled.write_text("! not a touchstone file\nthis is not data\n")
    with pytest.raises(ds.DatasheetError, match="exited 2"):
        ds.model_cli_text(garbled, npz)


def test_cli_shown_needs_a_chosen_code():
    with pytest.raises(ds.DatasheetError, match="model_code_boost"):
        ds._cli_shown("channel_loss_db_at_12.5ghz = 8.1\n", Path("/x"))


# ---- paths: relative to the run's folder or the project's root, never a machine's absolute path ---------

_ABSOLUTE = __import__("re").compile(r"(?<![\w.~$-])/[\w.-]+")


def _set_commands(case, where, flow=None):
    """Every bench's command.log.cmd run from `where`; the logic bench's as `flow` where given."""
    for path in (case / "run" / "spec").glob("*/*/command.log.cmd"):
        bench = path.parent.parent.name
        cmd = {"logic": "python3 benches/logic/logic_bench.py bench"}.get(bench, f"python3 benches/lane.py {bench}")
        line = f"cd {where} && bash -e -o pipefail -c '{cmd}'"
        if flow is not None and bench == "logic":
            line = f"cd {where} && bash -e -o pipefail -c {flow}"
        path.write_text(line + "\n")


def test_the_sheet_names_no_absolute_path(case):
    # the case's commands ran in the tree whose root holds the run folder: the folder and every
    # command are named relative to it, and no line of the sheet holds an absolute path
    _set_commands(case, case, flow="flow/run.sh")
    text = make(case)
    assert str(case) not in text and str(ROOT) not in text
    assert not [ln for ln in text.splitlines() if _ABSOLUTE.search(ln)]
    assert "its output folder was `run` (under the project's root of the tree that ran)" in text
    assert "| logic | tt | `flow/run.sh` |" in text
    assert "| lane | tt, ss, ff | `python3 benches/lane.py lane` |" in text


def test_a_run_folder_outside_every_root_is_not_named_by_its_path(case):
    # the case's own commands ran in /tmp/case, which does not hold this copy's run folder
    text = make(case)
    assert str(case) not in text
    assert "its output folder was outside the project's root" in text


def test_a_run_folder_under_the_project_is_named_from_its_root():
    # the case as committed lies under the project's root
    text = make(CASE)
    assert "its output folder was `tests/cases/datasheet/run` (under the project's root)" in text
    assert str(ROOT) not in text


@pytest.mark.parametrize("line, where, cmd", [
    ("cd /x/y && bash -e -o pipefail -c 'python3 a.py b'", "/x/y", "python3 a.py b"),
    ("cd /x/y && bash -e -o pipefail -c flow/run.sh", "/x/y", "flow/run.sh"),
    ("cd /x/y && make flow", "/x/y", "make flow"),
    ("python3 a.py", None, "python3 a.py"),
])
def test_split_command_known_forms(line, where, cmd):
    assert ds.split_command(line) == (where, cmd)


def test_shown_command_makes_paths_relative_and_refuses_any_other():
    run = Path("/ci/tree/build/signoff/bandboost")
    assert ds.shown_command("python3 /ci/tree/benches/x.py /ci/tree/build/signoff/bandboost/spec", "/ci/tree",
                            run) == "python3 benches/x.py RUN/spec"
    assert ds.shown_command("cd /ci/tree; ls", "/ci/tree", run) == "cd .; ls"
    with pytest.raises(ds.DatasheetError):
        ds.shown_command("python3 /opt/tool/x.py", "/ci/tree", run)
    with pytest.raises(ds.DatasheetError):
        ds.shown_command("bash /ci/tree/flow/run.sh", None, run)


def test_benches_run_in_different_directories_fail(case):
    _set_commands(case, case)
    path = next((case / "run" / "spec" / "lane").glob("*/command.log.cmd"))
    path.write_text("cd /elsewhere && bash -e -o pipefail -c 'python3 benches/lane.py lane'\n")
    with pytest.raises(ds.DatasheetError, match="different directories"):
        make(case)


# ---- the half-rate mode's rows (the limits file's mode_* rows, then the configuration's own) -----------

def test_mode_rows_known_answers_in_both_orders(case):
    text = make(case)
    assert "### The 12.5 Gb/s half-rate mode's rows (the limits file's mode_* rows)" in text
    spec_part, mode_part = text.split("### The 12.5 Gb/s half-rate mode's rows", 1)
    # the limits file's mode row in the mode's table alone, and the configuration's own row after it
    assert "| mode_ui_spread |" not in spec_part.split("## 2. The specification's rows", 1)[1]
    assert mode_part.index("| mode_ui_spread |") < mode_part.index("| mode_energy |")
    energy = next(line for line in text.splitlines() if line.startswith("| mode_energy |"))
    assert "1.512 (+0.488)" in energy and "judged at tt: at the typical corner" in energy
    spread = next(line for line in text.splitlines() if line.startswith("| mode_ui_spread |"))
    # the worst of two unequal values, whichever is printed first: 2.4 at tt (second), 2.6 at ss (first)
    assert "2.4 (+0.6), worst of 2" in spread and "2.6 (+0.4), worst of 2" in spread
    assert "1.3 (+1.7), worst of 2" in spread and spread.endswith("| met |")


def test_mode_row_missing_from_the_report_fails_unless_pending(case):
    csv = case / "run" / "spec" / "values.csv"
    csv.write_text("".join(line for line in csv.read_text().splitlines(keepends=True)
                           if not line.startswith("mode_energy,")))
    with pytest.raises(ds.DatasheetError, match="row mode_energy"):
        make(case)
    with open(case / "pending", "a") as f:
        f.write("bandboost:spec:mode_energy   left out of the case's report on purpose\n")
    assert "pending: left out of the case's report on purpose" in make(case)


def test_a_configuration_without_rows_or_with_an_unknown_corner_fails(case):
    """A configuration with no row of its own gives the mode's table from the limits file alone; with no
    mode_* row in the limits file either, the sheet fails."""
    cfg = case / "config.toml"
    cfg.write_text("# no rows\n")
    text = make(case)
    assert "| mode_ui_spread |" in text and "| mode_energy |" not in text
    limits = case / "limits.toml"
    limits.write_text(limits.read_text().split("# The half-rate mode's row of the case")[0])
    with pytest.raises(ds.DatasheetError, match="no row of the half-rate mode"):
        make(case)
    cfg.write_text('[[spec]]\nname = "x"\nfigure = "lane.x"\nmax = 1\ncorners = ["nokit"]\n')
    with pytest.raises(ds.DatasheetError, match="no corner of the limits file"):
        make(case)
    cfg.unlink()
    with pytest.raises(ds.DatasheetError, match="no configuration"):
        make(case)
