"""Centre sweep of the trainer over skew"""

import argparse
import random
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import case_file, training

CORNERS = ("tt", "ss", "ff")
DUTIES = ("min", "max")
SKEW_LIMIT_PS = 40.0
GRID_LATE_PS = 0.3


def grid_skews(step_ps):
    """Bits 0 to 6 at one skew and bit 7 GRID_LATE_PS later, the skew from
    -40 to +40 ps in steps of step_ps."""
    count = int(round(2 * SKEW_LIMIT_PS / step_ps))
    skews = []
    for index in range(count + 1):
        skew = -SKEW_LIMIT_PS + index * step_ps
        skews.append([skew] * 7 + [min(skew + GRID_LATE_PS, SKEW_LIMIT_PS)])
    return skews


def random_skews(count, seed):
    # only random() keeps its sequence for a seed across Python versions
    generator = random.Random(seed)
    return [[(2 * generator.random() - 1) * SKEW_LIMIT_PS for _ in range(training.BITS)] for _ in range(count)]


def shifted(values, skews_ps):
    """The zero-skew case with each bit's window moved by its skew, as
    tb/make_skew_cases.py moves it."""
    low, high = values["windows"][0]
    windows = [(low + int(round(skew * 1000)), high + int(round(skew * 1000))) for skew in skews_ps]
    return dict(values, windows=windows)


def judge(vvp, folder, name, values):
    """Train one case upward and return its centre error in steps."""
    path = Path(folder) / f"{name}.case"
    case_file.write_case(path, **values)
    result = training.run_trainer(vvp, path, False)
    if result["train_done"] != 1 or result["train_timeout"] != 0:
        raise training.TrainingError(f"{path}: training did not end with train_done")
    return training.centre_error(result, values["windows"], values["strobe_delay_fs"], values["deskew_delay_fs"])


def say_now(text):
    print(text, flush=True)


def sweep(run, vvp, count, step_ps, jobs, say=say_now):
    """Worst centre error of each corner and duty extreme, as
    {(corner, duty): (steps, skews)}."""
    worst = {}
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(jobs) as pool:
        for corner in CORNERS:
            for number, duty in enumerate(DUTIES):
                source = Path(run) / corner / "model" / f"duty_{duty}" / "all_0.case"
                values = case_file.read_case(source)
                if len(set(values["windows"])) != 1:
                    raise training.TrainingError(f"{source}: the bits' windows differ, so it is no zero-skew case")
                skews = grid_skews(step_ps) + random_skews(count, 1000 * CORNERS.index(corner) + number)
                names = [f"{corner}_{duty}_{index}" for index in range(len(skews))]
                errors = list(pool.map(lambda item: judge(vvp, folder, item[0], shifted(values, item[1])),
                                       zip(names, skews)))
                index = max(range(len(errors)), key=lambda item: errors[item])
                worst[(corner, duty)] = (errors[index], skews[index])
                say(f"centre sweep: {corner} duty_{duty}, {len(skews)} cases, worst {errors[index]:.3f} steps at "
                    + " ".join(f"{skew:+.3f}" for skew in skews[index]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/model", help="folder of make model's corners (tt, ss, ff)")
    parser.add_argument("--trainer", default="build/logic/tb_train.vvp", help="the trainer bench of make logic-build")
    parser.add_argument("--random", type=int, default=1000, help="random skew cases at each corner and duty extreme")
    parser.add_argument("--grid", type=float, default=0.1, help="step of the skew grid (ps)")
    parser.add_argument("--jobs", type=int, default=4, help="trainer runs at once")
    args = parser.parse_args(argv)
    if args.random < 0 or args.grid <= 0 or args.jobs < 1:
        parser.error("--random must be 0 or more, --grid above 0 and --jobs 1 or more")
    try:
        worst = sweep(args.run, args.trainer, args.random, args.grid, args.jobs)
    except (training.TrainingError, ValueError) as error:
        print(f"centre sweep: {error}", file=sys.stderr)
        return 1
    steps = max(value[0] for value in worst.values())
    print(f"centre_error_steps = {steps:.3f}")
    print(f"cases = {len(worst) * (len(grid_skews(args.grid)) + args.random)}")
    return 1 if steps > 1 else 0


if __name__ == "__main__":
    sys.exit(main())
