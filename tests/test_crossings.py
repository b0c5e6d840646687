import os
from pathlib import Path

import pytest

from farms import crossings, sim
from farms.crossings import CrossingError, judge, read_figures

CASES = Path(__file__).parent / "cases/crossings"
COMPARATOR = ["decision_ns", "kick_mv", "flag_errors"]


def case(name):
    return (CASES / name).read_text()


# FIGURES

def test_every_value_under_each_name():
    values = read_figures(case("comparator.txt"), COMPARATOR)
    assert values["decision_ns"] == [1.40062, 4.25, 1.35992]
    assert values["kick_mv"] == [0.0001, 0.00025, 0.00035]
    assert values["flag_errors"] == [0, 0, 1]


def test_measure_lines_are_not_figures():
    # td1 and f1 print in the same form as a figure, and only the names asked for are read
    values = read_figures(case("comparator.txt"), ["f1"])
    assert values["f1"] == [1.62, 1.62, 1.62]
    with pytest.raises(CrossingError, match="no figure td1"):
        read_figures(case("comparator.txt"), ["td1"])


def test_missing_figure_fails():
    with pytest.raises(CrossingError, match="no figure decision_ns, kick_mv, flag_errors"):
        read_figures(case("comparator_missing.txt"), COMPARATOR)


def test_garbled_figure_fails():
    with pytest.raises(CrossingError, match="decision_ns printed as '1.4O062'"):
        read_figures(case("comparator_garbled.txt"), COMPARATOR)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_number_fails(word):
    with pytest.raises(CrossingError, match="snm_mv printed as"):
        read_figures(f"snm_mv = {word}\n", ["snm_mv"])


def test_empty_output_fails():
    with pytest.raises(CrossingError, match="no figure snm_mv"):
        read_figures("", ["snm_mv"])


# LIMITS

def test_worst_of_a_max_row_in_both_orders():
    assert judge([1.40062, 4.25, 1.35992], None, 4) == (4.25, False)
    assert judge([4.25, 1.40062], None, 4) == (4.25, False)
    assert judge([1.35992, 1.40062], None, 4) == (1.40062, True)


def test_worst_of_a_min_row_in_both_orders():
    assert judge([646.34, 240.0], 250, None) == (240.0, False)
    assert judge([240.0, 646.34], 250, None) == (240.0, False)
    assert judge([700.12, 646.34], 250, None) == (646.34, True)


def test_limit_itself_is_met():
    assert judge([0.0], None, 0) == (0.0, True)
    assert judge([250.0], 250, None) == (250.0, True)


def test_lone_max_met_only_by_being_negative_fails():
    assert judge([-0.02], None, 0.15) == (-0.02, False)


def test_window_row_picks_the_farthest_outside():
    assert judge([55.0, 48.0, 71.0], 50, 70) == (48.0, False)
    assert judge([71.0, 52.0], 50, 70) == (71.0, False)


def test_row_without_limit_fails():
    with pytest.raises(CrossingError):
        judge([1.0], None, None)


def test_comparator_case_against_its_rows():
    rows = crossings.load_rows()
    values = read_figures(case("comparator.txt"), COMPARATOR)
    assert judge(values["decision_ns"], *rows["comparator.decision_ns"][:2]) == (4.25, False)
    assert judge(values["kick_mv"], *rows["comparator.kick_mv"][:2]) == (0.00035, True)
    assert judge(values["flag_errors"], *rows["comparator.flag_errors"][:2]) == (1, False)


# RUN FOLDERS

def write_run(folder, output, status):
    folder.mkdir(parents=True)
    (folder / "output.txt").write_text(output)
    (folder / "errors.txt").write_text("")
    if status is not None:
        (folder / "status.txt").write_text(f"exit = {status}\nwall_s = 1.0\n")
    return folder


def test_finished_run_gives_its_figures(tmp_path):
    folder = write_run(tmp_path / "hold", case("hold.txt"), 0)
    assert crossings.outcome(folder, ["hold.snm_mv"]) == {"hold.snm_mv": [646.34]}


def test_run_that_exited_non_zero_fails_even_with_figures(tmp_path):
    folder = write_run(tmp_path / "hold", case("hold.txt"), 1)
    (folder / "errors.txt").write_text("snm_bench: ngspice failed (exit 1): singular matrix\n")
    with pytest.raises(CrossingError, match="exit 1, snm_bench: ngspice failed"):
        crossings.outcome(folder, ["hold.snm_mv"])


def test_unfinished_run_fails(tmp_path):
    folder = write_run(tmp_path / "hold", case("hold.txt"), None)
    with pytest.raises(CrossingError, match="did not finish"):
        crossings.outcome(folder, ["hold.snm_mv"])


def test_run_without_figure_says_why(tmp_path):
    folder = write_run(tmp_path / "comparator", case("comparator_missing.txt"), 0)
    with pytest.raises(CrossingError, match="no figure decision_ns: no common-mode window for 1.98 V and -40 C"):
        crossings.outcome(folder, ["comparator.decision_ns"])


# MODELS AND DECKS

def test_passives_set_apart_from_the_transistors():
    text = crossings.models("ss", "low")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    names = [Path(path).name for path in includes]
    assert "parameters_fet_ss.spice" in names
    assert "parameters_res_low.spice" in names and "parameters_cap_low.spice" in names
    assert "res_low__cap_low.spice" in names and "res_low__cap_low__lin.spice" in names
    assert not [name for name in names if "nom" in name or "typical" in name]
    assert all(os.path.isfile(path) for path in includes)


def test_typical_passives_leave_the_section_alone():
    names = [Path(line.split()[1]).name for line in crossings.models("ff", "typical").splitlines() if line.startswith(".include")]
    assert "parameters_fet_ff.spice" in names and "parameters_cap_nom.spice" in names


def test_unknown_passive_corner_fails():
    with pytest.raises(CrossingError):
        crossings.models("ss", "fast")


def test_header_carries_the_crossing():
    text = crossings.header(crossings.Crossing("ff", 1.62, 105, "high", ""))
    assert ".temp 105\n" in text and ".param vdd=1.62\n" in text
    assert "parameters_cap_high.spice" in text and "parameters_fet_ff.spice" in text


def test_deck_drops_listed_cells_and_keeps_the_rest():
    body = crossings.deck_body("benches/mission.sp", sim.listed_cells())
    includes = [line for line in body.splitlines() if line.lower().startswith(".include")]
    assert includes == [f".include {sim.CELLS / 'farms_sensor.spice'}"]
    assert not [line for line in body.splitlines() if line.strip().lower() == ".end"]
    assert ".endc" in body


def test_failed_deck_names_its_first_error_and_what_it_printed(tmp_path):
    folder = write_run(tmp_path / "chain", case("chain_output.txt"), 1)
    (folder / "errors.txt").write_text(case("chain_errors.txt"))
    figures = ["chain.phase_margin_deg", "chain.refill_ns", "chain.class_a_ua"]
    with pytest.raises(CrossingError) as error:
        crossings.outcome(folder, figures)
    assert str(error.value) == "exit 1, ngspice error: measure class_a_limit when(WHEN) : out of interval"
    assert crossings.printed(folder, figures) == "phase_margin_deg 105.7; refill_ns 4.154"


def test_empty_value_is_no_figure():
    with pytest.raises(CrossingError, match="no figure class_a_ua"):
        read_figures(case("chain_output.txt"), ["class_a_ua"])
