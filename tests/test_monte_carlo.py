import math

import pytest

from tester.monte_carlo import (Corner, Draw, MonteCarloError, corner_figures, count_code, count_outside, main,
                                parse_log, read_corner, render, summary, worst)

GOOD_FIGURES = {"pretrim_mv": 13.2678, "step_mv": 1.6541, "pretrim_trim_point_mv": 13.2678, "trim_code": 15,
                "trimmed_mv": 0.79975, "phase_faults": 0}


def log_text(figures=GOOD_FIGURES, ended=True, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "outp_end            =  8.841000e-01",
             "step 0: code 8, residue -0.0265356 V"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    lines += [extra] * bool(extra)
    lines += ["s1_offset sequence ended"] * ended
    return "\n".join(lines) + "\n"


def write_run(runs, corner, sample, log, conditions="tt, 1.8 V, 27 C"):
    folder = runs / corner / "spec" / "s1_offset" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {conditions}\n.option seed={sample} reltol=1e-3\n.temp 27\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


# statistics

def test_mean_and_sample_sigma_of_a_known_set():
    found = summary([2, 4, 4, 4, 5, 5, 7, 9])
    assert found["count"] == 8
    assert found["mean"] == pytest.approx(5.0, abs=1e-12)
    # population sigma is 2; the sample sigma is 2*sqrt(8/7)
    assert found["sigma"] == pytest.approx(2 * math.sqrt(8 / 7), rel=1e-9)


def test_sigma_is_not_given_for_one_value_and_nothing_for_none():
    assert summary([3.0])["sigma"] is None
    assert summary([]) == {"count": 0, "mean": None, "sigma": None, "worst": None}


@pytest.mark.parametrize("values, expected", [
    ([-5.0, 3.0], -5.0), ([3.0, -5.0], -5.0), ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0),
    ([1.0, 7.5, 2.0], 7.5), ([7.5, 2.0, 1.0], 7.5), ([-0.5, -9.0, -1.0], -9.0), ([4.0, -4.0], 4.0), ([-4.0, 4.0], 4.0),
])
def test_worst_is_farthest_from_zero_in_either_order(values, expected):
    assert worst(values) == expected
    assert summary(values)["worst"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MonteCarloError):
        worst([])


def test_counts_at_the_limits():
    values = [12.0, -12.0, 12.01, -12.01, 6.0, -6.0, 6.01, -6.01, 0.0]
    assert count_outside(values, 12) == 2
    assert count_outside(values, 6) == 6


def test_codes_at_the_ends():
    codes = [0, 15, 15, 8, 1, 14, 0, 15]
    assert count_code(codes, 0) == 2
    assert count_code(codes, 15) == 3


def test_corner_figures_leave_failed_runs_out_of_the_statistics_and_count_them():
    draws = [Draw(1, dict(GOOD_FIGURES, trimmed_mv=-13.0, trim_code=0)), Draw(2, dict(GOOD_FIGURES, trimmed_mv=7.0)),
             Draw(3, {}, "ngspice: Error: timestep too small")]
    found = corner_figures(Corner("tt", "tt, 1.8 V, 27 C", draws))
    assert (found["draws"], found["failed"]) == (3, 1)
    assert found["trimmed"]["mean"] == pytest.approx(-3.0)
    assert found["trimmed"]["worst"] == -13.0
    assert (found["outside_limit"], found["outside_stretch"]) == (1, 2)
    assert (found["code_bottom"], found["code_top"]) == (1, 1)


# logs

def test_a_finished_log_gives_every_figure():
    figures, failure = parse_log(log_text(), "run.log")
    assert failure == ""
    assert figures["trimmed_mv"] == pytest.approx(0.79975)
    assert figures["trim_code"] == 15 and figures["phase_faults"] == 0


def test_a_const_prefix_is_read():
    text = log_text().replace("trimmed_mv =", "const.trimmed_mv =")
    assert parse_log(text, "run.log")[0]["trimmed_mv"] == pytest.approx(0.79975)


@pytest.mark.parametrize("text, reason", [
    (log_text(extra="Error: no such vector outp_end"), "ngspice"),
    (log_text(extra="doAnalyses: TRAN:  Timestep too small; time = 2e-07"), "ngspice"),
    ("step 0: code 8\ns1_offset withheld: 1 transients ran away from their supply or temperature\ns1_offset sequence ended\n",
     "ran away"),
    (log_text(ended=False), "time-out"),
])
def test_failed_runs_are_listed_with_their_reason(text, reason):
    figures, failure = parse_log(text, "run.log")
    assert figures == {} and reason in failure


@pytest.mark.parametrize("text", [
    log_text().replace("trimmed_mv = 7.9975000000e-01", "trimmed_mv = 7.99x"),
    log_text().replace("trimmed_mv = 7.9975000000e-01", "trimmed_mv = nan"),
    log_text().replace("trimmed_mv = 7.9975000000e-01", "trimmed_mv ="),
    log_text().replace("trimmed_mv = 7.9975000000e-01\n", ""),
    log_text().replace("trim_code = 1.5000000000e+01", "trim_code = 1.6000000000e+01"),
    log_text().replace("trim_code = 1.5000000000e+01", "trim_code = 7.5000000000e+00"),
    log_text() + "trimmed_mv = 1.0\n",
])
def test_a_missing_or_garbled_figure_in_a_finished_run_fails(text):
    with pytest.raises(MonteCarloError):
        parse_log(text, "run.log")


# folders

def test_a_corner_is_read_in_sample_order_with_its_failures(tmp_path):
    write_run(tmp_path, "tt", 70002, log_text(ended=False))
    write_run(tmp_path, "tt", 70001, log_text())
    corner = read_corner(tmp_path, "tt", 7, 2)
    assert [draw.sample for draw in corner.draws] == [70001, 70002]
    assert corner.draws[1].failure and not corner.draws[0].failure
    assert corner.conditions == "tt, 1.8 V, 27 C"


@pytest.mark.parametrize("second", [
    None,
    (10002, log_text()),
    (70002, None),
    (70002, log_text().replace("pretrim_mv = 1.3267800000e+01", "pretrim_mv = 1.32.67")),
])
def test_a_missing_or_garbled_run_fails(tmp_path, second):
    write_run(tmp_path, "tt", 70001, log_text())
    if second:
        write_run(tmp_path, "tt", *second)
    with pytest.raises(MonteCarloError):
        read_corner(tmp_path, "tt", 7, 2)


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", 70001, log_text())
    with pytest.raises(MonteCarloError):
        read_corner(tmp_path, "ss_cold", 7, 1)


def test_the_generator_exits_non_zero_on_a_missing_corner(tmp_path, capsys):
    write_run(tmp_path, "tt", 70001, log_text())
    assert main(["--runs", str(tmp_path), "--seed", "7", "--samples", "1", "--page", str(tmp_path / "page.rst")]) != 0
    assert "ss_cold" in capsys.readouterr().err
    assert not (tmp_path / "page.rst").exists()


def test_the_page_names_its_script_command_commit_and_every_draw():
    draws = [Draw(70001, dict(GOOD_FIGURES)), Draw(70002, {}, "the log stops before the sequence ended (time-out or crash)")]
    page = render([Corner("tt", "tt, 1.8 V, 27 C", draws)], "make monte-carlo", "abc1234", True, 7, 2)
    assert page.startswith(".. Generated by tester/monte_carlo.py")
    assert "``make monte-carlo``" in page and "abc1234, with uncommitted changes" in page
    assert "extracted first stage" in page
    assert "70001" in page and "1111" in page and "70002" in page and "time-out or crash" in page
