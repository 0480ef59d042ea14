"""Centre sweep of the trainer"""

import pytest

from model import case_file, centre_sweep, training


def test_grid_known_answer():
    print("a 40 ps grid: -40, 0 and +40 ps, bit 7 0.3 ps later up to the +40 ps limit")
    assert centre_sweep.grid_skews(40) == [[-40.0] * 7 + [-39.7], [0.0] * 7 + [0.3], [40.0] * 8]
    assert len(centre_sweep.grid_skews(0.1)) == 801


def test_random_skews_stay_within_the_limit():
    skews = centre_sweep.random_skews(200, 7)
    assert len(skews) == 200 and all(len(case) == 8 for case in skews)
    assert all(-40 <= skew <= 40 for case in skews for skew in case)
    assert max(max(case) for case in skews) > 35 and min(min(case) for case in skews) < -35
    assert centre_sweep.random_skews(5, 7) == skews[:5]
    assert centre_sweep.random_skews(5, 8) != skews[:5]


def test_shifted_moves_each_bit():
    values = {"windows": [(100000, 180000)] * 8, "other": 1}
    moved = centre_sweep.shifted(values, [1.5, -2.25] + [0.0] * 6)
    assert moved["windows"][:3] == [(101500, 181500), (97750, 177750), (100000, 180000)]
    assert moved["other"] == 1 and values["windows"][0] == (100000, 180000)


def zero_skew_run(folder, windows=None):
    """A run folder of make model's shape with 1 ps strobe steps and 1.1 ps deskew steps."""
    for corner in centre_sweep.CORNERS:
        for duty in centre_sweep.DUTIES:
            path = folder / corner / "model" / f"duty_{duty}" / "all_0.case"
            path.parent.mkdir(parents=True)
            case_file.write_case(path, [1000 * min(code, 319) for code in range(512)],
                                 [1100 * code for code in range(128)], windows or [(100000, 180000)] * 8,
                                 [20000 * tap for tap in range(16)], [300000, 550000], 0)
    return folder


def stand_in(late_corner):
    """A trainer that centres on the nearest code, but two codes late on the
    grid's first case of one corner, with every deskew code 0."""
    def run(vvp, path, downward, trace=False):
        case = case_file.read_case(path)
        low = max(low for low, _ in case["windows"])
        high = min(high for _, high in case["windows"])
        code = int(round((low + high) / 2000)) + (2 if path.stem == f"{late_corner}_max_0" else 0)
        found = {"strobe_code": code, "train_done": 1, "train_timeout": 0}
        found.update({f"deskew_code_{bit}": 0 for bit in range(8)})
        return found
    return run


@pytest.mark.parametrize("late_corner", ["tt", "ff"])
def test_sweep_keeps_the_worst_case(tmp_path, monkeypatch, late_corner):
    print("the case trained two codes late is the worst of its corner, whichever corner it is in")
    monkeypatch.setattr(training, "run_trainer", stand_in(late_corner))
    worst = centre_sweep.sweep(zero_skew_run(tmp_path / "run"), "unused", 20, 10.0, 2, say=lambda text: None)
    assert set(worst) == {(corner, duty) for corner in centre_sweep.CORNERS for duty in centre_sweep.DUTIES}
    steps, skews = worst[(late_corner, "max")]
    assert 1.8 < steps <= 2.2 and skews == [-40.0] * 7 + [-39.7]
    assert all(value[0] <= 0.5 for key, value in worst.items() if key != (late_corner, "max"))


def test_sweep_fails_on_a_missing_or_skewed_table(tmp_path, monkeypatch):
    monkeypatch.setattr(training, "run_trainer", stand_in("tt"))
    with pytest.raises(ValueError, match="cannot read case file"):
        centre_sweep.sweep(tmp_path / "none", "unused", 1, 40.0, 1, say=lambda text: None)
    skewed = zero_skew_run(tmp_path / "skewed", [(100000, 180000)] * 7 + [(101000, 181000)])
    with pytest.raises(training.TrainingError, match="no zero-skew case"):
        centre_sweep.sweep(skewed, "unused", 1, 40.0, 1, say=lambda text: None)


def test_sweep_fails_on_a_timeout(tmp_path, monkeypatch):
    def timed_out(vvp, path, downward, trace=False):
        return {"strobe_code": 0, "train_done": 0, "train_timeout": 1}
    monkeypatch.setattr(training, "run_trainer", timed_out)
    with pytest.raises(training.TrainingError, match="did not end with train_done"):
        centre_sweep.sweep(zero_skew_run(tmp_path / "run"), "unused", 1, 40.0, 1, say=lambda text: None)


def test_main_fails_without_trainer(tmp_path, capsys):
    zero_skew_run(tmp_path / "run")
    assert centre_sweep.main(["--run", str(tmp_path / "run"), "--trainer", str(tmp_path / "none.vvp"),
                              "--random", "1", "--grid", "40"]) == 1
    assert "make logic-build" in capsys.readouterr().err
