"""The reader of the stock flow's reports (flow/read_reports.py): known figures read back from small
typed-in reports (tests/cases/flow/), the worst corner picked whichever corner it is and in whichever
order the report lists them, and a missing report or a garbled line failing. check_setup's findings:
a clean check passes (the forwarded clock's port, a generated clock's source, left out by name), an
unconstrained endpoint, an unclocked register, a two-clock pin, a loop or an unconnected generated
clock fails the run with no figure, and a missing or garbled check or clock-source section fails."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import read_reports as rr  # noqa: E402


def case(name: str) -> str:
    return (CASES / name).read_text()


# The reports print 4 decimals of a ps; the figures are compared to 1e-9 ns, far below a factor of 2
# or a unit's slip (1000).
TOL_NS = 1e-9


# ---------------------------------------------------------------- detailed routing

def test_route_clean_reads_the_last_count():
    assert rr.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0


def test_route_left_violations_counted():
    assert rr.route_violations(case("route_left.log"), case("drc_two.rpt")) == 2


def test_route_count_disagreeing_with_drc_report_fails():
    with pytest.raises(rr.FlowReportError, match="DRC report lists 2"):
        rr.route_violations(case("route_clean.log"), case("drc_two.rpt"))


def test_route_unfinished_fails():
    # the last count is 0, but routing never wrote its result
    with pytest.raises(rr.FlowReportError, match="did not end"):
        rr.route_violations(case("route_unfinished.log"), case("drc_empty.rpt"))


@pytest.mark.parametrize("text", [
    "",
    case("route_clean.log").replace("Number of violations", "Number of vi0lations"),
    case("route_clean.log").replace("= 0.", "= none."),
])
def test_route_garbled_fails(text):
    with pytest.raises(rr.FlowReportError):
        rr.route_violations(text, "")


# ---------------------------------------------------------------- timing

def test_timing_known_figures_worst_setup_slow_hold_fast():
    t = rr.parse_timing(case("timing_slow_setup.rpt"))
    assert t.time_unit_s == 1e-12
    assert t.periods_s == {"ckw": pytest.approx(640e-12), "clk_word": pytest.approx(1280e-12)}
    assert t.setup_s["slow"] == pytest.approx(12.3456e-12)   # the ckw group, not the first listed
    assert t.setup_s["fast"] == pytest.approx(30.25e-12)
    assert t.hold_s["slow"] == pytest.approx(20.1e-12)
    assert t.hold_s["fast"] == pytest.approx(6.3439e-12)     # the asynchronous group


def test_timing_other_corner_worst_and_other_order():
    t = rr.parse_timing(case("timing_fast_setup.rpt"))
    assert t.setup_s == {"fast": pytest.approx(-4.5e-12), "slow": pytest.approx(12.3456e-12)}
    assert t.hold_s == {"fast": pytest.approx(9.1e-12), "slow": pytest.approx(-2.25e-12)}


def test_timing_in_ns_gives_the_same_seconds():
    t = rr.parse_timing(case("timing_ns.rpt"))
    assert t.time_unit_s == 1e-9
    assert t.periods_s["clk_word"] == pytest.approx(1280e-12)
    assert t.setup_s["slow"] == pytest.approx(12.3e-12)
    assert t.hold_s["fast"] == pytest.approx(6.3e-12)


GOOD = case("timing_slow_setup.rpt")


@pytest.mark.parametrize("text, says", [
    ("", "no section"),
    (GOOD.replace("setup fast\n", "setup typical\n"), "no setup slack at corner fast"),
    (GOOD.replace("hold slow\n", ""), "not a number"),   # two tables run together
    (GOOD.replace(" time 1ps\n", ""), "one 'time' line"),
    (GOOD.replace(" time 1ps\n", " time 1parsec\n"), "time unit"),
    (GOOD.replace("12.3456\nclk_word", "12.3x56\nclk_word"), "not a number"),
    (GOOD.replace("12.3456\nclk_word", "INF\nclk_word"), "not a number"),
    (GOOD.replace("12.3456\nclk_word", "1e999\nclk_word"), "not finite"),
    (GOOD.replace("640.00        0.00    320.00", "640.00        0.00"), "clock line"),
    (GOOD.replace("worst slack max 12.3456", "worst slack max 30.2500"), "not the session's worst"),
    (GOOD.replace("worst slack min 6.3439\n", ""), "worst slack min"),
    (GOOD.replace("clk_word                               85.0000\n",
                  "clk_word                               85.0000\nckw   90.0000\n"),
     "twice"),
    (GOOD + "setup typical\nGroup  Slack\n-----\nckw 1.0\n", "not expected"),
    ("stray text\n" + GOOD, "before the first section"),
])
def test_timing_garbled_fails(text, says):
    with pytest.raises(rr.FlowReportError, match=says):
        rr.parse_timing(text)


# ---------------------------------------------------------------- derates

def test_derate_5pct():
    assert rr.derate_pct(case("constraints_5pct.sdc")) == pytest.approx(5.0)


def test_derate_weakest_kind_counts():
    # nets derated 3 % late, everything else 5 %: the figure is 3 %, not the cells' 5 %
    assert rr.derate_pct(case("constraints_split.sdc")) == pytest.approx(3.0)


def test_derate_weakest_edge_counts_both_orders():
    early_weak = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    late_weak = "set_timing_derate -late 1.0200\nset_timing_derate -early 0.9500\n"
    assert rr.derate_pct(early_weak) == pytest.approx(2.0)
    assert rr.derate_pct(late_weak) == pytest.approx(2.0)


@pytest.mark.parametrize("name, says", [
    ("constraints_late_only.sdc", "no design-wide early"),
    ("constraints_instance_only.sdc", "no design-wide early"),
])
def test_derate_missing_fails(name, says):
    with pytest.raises(rr.FlowReportError, match=says):
        rr.derate_pct(case(name))


@pytest.mark.parametrize("text", [
    "",
    "set_timing_derate -early\nset_timing_derate -late 1.05\n",
    "set_timing_derate -early 0.9x\nset_timing_derate -late 1.05\n",
    "set_timing_derate 0.95\nset_timing_derate -late 1.05\n",
])
def test_derate_garbled_fails(text):
    with pytest.raises(rr.FlowReportError):
        rr.derate_pct(text)


# ---------------------------------------------------------------- one run's folder

def make_work(tmp_path: Path, timing: str = "timing_slow_setup.rpt",
              route: str = "route_clean.log", drc: str = "drc_empty.rpt") -> Path:
    paths = rr.run_paths(tmp_path)
    for key, name in (("route_log", route), ("drc", drc), ("timing", timing),
                      ("constraints", "constraints_5pct.sdc")):
        paths[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, paths[key])
    return tmp_path


def test_figures_of_a_run(tmp_path, capsys):
    work = make_work(tmp_path)
    assert rr.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:6] == [
        "route_violations = 0",
        "setup_slack_ns = 0.0123",
        "hold_slack_ns = 0.0063",
        "word_period_ns = 1.2800",
        "serial_period_ns = 0.6400",
        "derate_pct = 5.00",
    ]
    f = rr.figures(work)
    assert abs(f.setup_slack_ns - 0.0123456) < TOL_NS and f.setup_corner == "slow"
    assert abs(f.hold_slack_ns - 0.0063439) < TOL_NS and f.hold_corner == "fast"
    assert abs(f.word_period_ns - 1.28) < TOL_NS and abs(f.serial_period_ns - 0.64) < TOL_NS


def test_figures_other_corner(tmp_path):
    f = rr.figures(make_work(tmp_path, timing="timing_fast_setup.rpt", route="route_left.log",
                             drc="drc_two.rpt"))
    assert f.route_violations == 2
    assert abs(f.setup_slack_ns - -0.0045) < TOL_NS and f.setup_corner == "fast"
    assert abs(f.hold_slack_ns - -0.00225) < TOL_NS and f.hold_corner == "slow"


@pytest.mark.parametrize("key", ["route_log", "drc", "timing", "constraints"])
def test_a_missing_report_fails(tmp_path, key, capsys):
    work = make_work(tmp_path)
    rr.run_paths(work)[key].unlink()
    assert rr.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert "missing report" in captured.err
    assert "=" not in captured.out   # no figure printed, not even a default


def test_no_argument_is_a_usage_error():
    assert rr.main([]) == 2


# ---------------------------------------------------------------- check_setup and the clocks' sources

CLEAN = case("check_clean.rpt")


def test_check_clean_passes_and_names_the_clock_port(tmp_path, capsys):
    t = rr.parse_timing(CLEAN)
    assert t.generated == {"clk_word", "clk_word_out"}
    assert t.clock_sources["clk_word_out"] == ("clk_word_o",)
    assert t.check.names("unconstrained_endpoints") == ("clk_word_o",)
    assert rr.setup_problems(t) == ({}, ("clk_word_o",))
    work = make_work(tmp_path, timing="check_clean.rpt")
    assert rr.main([str(work)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 0.0160" not in out and "hold_slack_ns = 0.0160" in out
    assert "check_setup: 0 unconstrained endpoints, 0 unclocked register pins" in out
    assert "generated clock's source port: clk_word_o" in out


def test_check_of_a_report_with_no_warning_passes():
    t = rr.parse_timing(case("timing_slow_setup.rpt"))
    assert t.check.found == {} and rr.setup_problems(t) == ({}, ())


@pytest.mark.parametrize("name, says", [
    ("check_unconstrained.rpt", r"1 unconstrained endpoint \(u_sync_cal\.meta_q\$_DFF_PN0_/D\)"),
    ("check_unclocked.rpt", r"1 unclocked register pin \(u_regs\.start_q\$_DFF_PN0_/CLK\)"),
])
def test_check_problem_fails_the_run_with_no_figure(tmp_path, capsys, name, says):
    work = make_work(tmp_path, timing=name)
    assert rr.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert re.search(says, captured.err), captured.err
    assert "=" not in captured.out
    with pytest.raises(rr.FlowCheckError):
        rr.figures(work)


def test_unconstrained_and_unclocked_both_named_in_either_order():
    both = CLEAN.replace("Warning: There is 1 unconstrained endpoint.\n  clk_word_o\n",
                         "Warning: There are 2 unconstrained endpoints.\n  clk_word_o\n  d_o[3]\n"
                         "Warning: There are 2 unclocked register/latch pins.\n  a/CLK\n  b/CLK\n")
    other_order = CLEAN.replace("Warning: There is 1 unconstrained endpoint.\n  clk_word_o\n",
                                "Warning: There are 2 unclocked register/latch pins.\n  a/CLK\n  b/CLK\n"
                                "Warning: There are 2 unconstrained endpoints.\n  clk_word_o\n  d_o[3]\n")
    for text in (both, other_order):
        problems, left_out = rr.setup_problems(rr.parse_timing(text))
        assert problems == {"unconstrained_endpoints": ("d_o[3]",), "unclocked": ("a/CLK", "b/CLK")}
        assert left_out == ("clk_word_o",)


def test_the_clock_port_counts_when_no_generated_clock_is_made_there():
    # clk_word_out gone: clk_word_o is an output with no output delay, an endpoint like any other
    text = (CLEAN.replace("clk_word_out           1280.00        0.00    640.00 (generated)\n", "")
            .replace("clk_word_out clk_word_o\n", ""))
    problems, left_out = rr.setup_problems(rr.parse_timing(text))
    assert problems == {"unconstrained_endpoints": ("clk_word_o",)} and left_out == ()
    # a clock made on the port but not a generated one is not left out either
    text = CLEAN.replace("clk_word_out           1280.00        0.00    640.00 (generated)",
                         "clk_word_out           1280.00        0.00    640.00")
    assert rr.setup_problems(rr.parse_timing(text))[0] == {"unconstrained_endpoints": ("clk_word_o",)}


def test_a_generated_clocks_pin_inside_the_logic_is_not_left_out():
    text = CLEAN.replace("Warning: There is 1 unconstrained endpoint.\n  clk_word_o\n",
                         "Warning: There is 1 unconstrained endpoint.\n  u_clk_div/clk_word_o$_DFF_P_/Q\n")
    problems, _ = rr.setup_problems(rr.parse_timing(text))
    assert problems == {"unconstrained_endpoints": ("u_clk_div/clk_word_o$_DFF_P_/Q",)}


@pytest.mark.parametrize("warning, kind", [
    ("Warning: There is 1 register/latch pin with multiple clocks.\n  u_ser.d_o[0]$_DFF_PN0_/CLK\n",
     "multiple_clocks"),
    ("Warning: There is 1 combinational loop in the design.\n  _12_/A\n  _12_/Y\n  | loop cut point\n"
     "  _12_/A\n  --------------------------------\n", "loops"),
    ("Warning: There is 1 generated clock not connected to a clock source.\n  clk_word\n",
     "generated_clocks"),
])
def test_other_check_kinds_fail(warning, kind):
    text = CLEAN.replace("check_setup: done\n", warning + "check_setup: done\n")
    problems, _ = rr.setup_problems(rr.parse_timing(text))
    assert list(problems) == [kind]


def test_missing_input_delays_are_read_but_do_not_fail():
    text = CLEAN.replace("check_setup: done\n",
                         "Warning: There is 1 input port missing set_input_delay.\n  rst_ni\ncheck_setup: done\n")
    t = rr.parse_timing(text)
    assert t.check.names("no_input_delay") == ("rst_ni",) and rr.setup_problems(t)[0] == {}


CHECK_BLOCK = ("check_setup\nWarning: There is 1 unconstrained endpoint.\n  clk_word_o\n"
               "check_setup: done\n")
SOURCES_BLOCK = ("clock sources\nckw ckw_i\nclk_word u_clk_div/clk_word_o$_DFF_P_/Q\n"
                 "clk_word_out clk_word_o\n")


@pytest.mark.parametrize("text, says", [
    (CLEAN.replace(CHECK_BLOCK, ""), "no section 'check_setup'"),
    (CLEAN.replace(SOURCES_BLOCK, ""), "no section 'clock sources'"),
    (CLEAN.replace("check_setup: done\n", ""), "did not end"),
    (CLEAN.replace("There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints."),
     "counts 2, it lists 1"),
    (CLEAN.replace("There is 1 unconstrained endpoint.", "There is 0 unconstrained endpoint."),
     "a warning of none"),
    (CLEAN.replace("There is 1 unconstrained endpoint.", "There is 1 unbounded endpoint."),
     "warning not known"),
    (CLEAN.replace("Warning: There is 1", "Warnung: There is 1"), "line not read"),
    (CLEAN.replace("  clk_word_o\ncheck_setup: done", "  clk_word_o extra\ncheck_setup: done"),
     "name not read"),
    (CLEAN.replace("check_setup: done\n", "Warning: There is 1 combinational loop in the design.\n"
                   "  _12_/A\ncheck_setup: done\n"), "not closed"),
    (CLEAN.replace("clk_word_out clk_word_o\n", ""), "clock sources name"),
    (CLEAN.replace("clk_word_out clk_word_o\n", "clk_word_out clk_word_o\nclk_word_out x\n"), "twice"),
    (CLEAN.replace("clk_word_out clk_word_o\n", "clk_word_out\n"), "clock sources: line not read"),
])
def test_check_and_sources_garbled_or_missing_fail(text, says):
    with pytest.raises(rr.FlowReportError, match=says):
        rr.parse_timing(text)


# ---------------------------------------------------------------- flow/run.sh's threads

def _flow_threads(tmp_path, cpus=None, cores=None):
    """flow/run.sh on a stand-in ORFS whose finish target prints the NUM_CORES it was given and fails
    (so the script stops there): (exit code, stdout + stderr). cpus: the affinity to run it on."""
    import os
    import subprocess
    home = tmp_path / "orfs"
    home.mkdir(exist_ok=True)
    (home / "Makefile").write_text("finish:\n\t@echo NUM_CORES=$(NUM_CORES)\n\t@false\nrun:\n\t@true\n")
    env = dict(os.environ, FLOW_HOME=str(home), OPENROAD_EXE="true")
    for name in ("SIGNOFF_DIR", "FLOW_CORES", "OMP_NUM_THREADS"):
        env.pop(name, None)
    if cores is not None:
        env["FLOW_CORES"] = cores
    pin = (lambda: os.sched_setaffinity(0, cpus)) if cpus else None
    p = subprocess.run([str(ROOT / "flow" / "run.sh"), str(tmp_path / "work")], env=env, capture_output=True,
                       text=True, timeout=120, preexec_fn=pin)
    return p.returncode, p.stdout + p.stderr


def test_flow_threads_follow_the_affinity(tmp_path):
    import os
    mine = sorted(os.sched_getaffinity(0))
    code, out = _flow_threads(tmp_path, cpus={mine[0]})
    assert code == 1 and "NUM_CORES=1" in out   # one CPU: one thread
    if len(mine) >= 3:
        code, out = _flow_threads(tmp_path, cpus=set(mine[:3]))
        assert code == 1 and "NUM_CORES=2" in out   # at most its 2 threads
    code, out = _flow_threads(tmp_path, cpus={mine[0]}, cores="3")
    assert code == 1 and "NUM_CORES=3" in out   # FLOW_CORES overrides


@pytest.mark.parametrize("cores", ["two", "0", "-1", "1.5"])
def test_flow_threads_garbled_fails(tmp_path, cores):
    code, out = _flow_threads(tmp_path, cores=cores)
    assert code == 2 and "FLOW_CORES must be a positive integer" in out and "NUM_CORES" not in out
