"""Receiver tail current and delay at supply differences"""

import argparse
import sys

import receiver_measure as measure
from receiver_measure import MeasureError

RECEIVERS = ("dq", "dqs")
TOLERANCE = 1e-6


def case_figures(path, vdd_dq, vdd_dqs, start, stop, max_delay):
    """Tail current (A, mean over the window) and delay (s) of both receivers in one run.

    Each output is timed at half of its own supply.
    """
    table = measure.load_table(path)
    time = measure.column(table, "time", path)
    result = {}
    for receiver, vdd in zip(RECEIVERS, (vdd_dq, vdd_dqs)):
        path_result = measure.path_figures(table, f"{receiver}_in", f"{receiver}_out", vdd, start, stop,
                                           max_delay, path)
        tail = measure.charge(time, measure.column(table, f"{receiver}_tail", path), start, stop) / (stop - start)
        if tail <= 0:
            raise MeasureError(f"{path}: {receiver} tail current {tail:.3g} A is not positive")
        result[receiver] = {"tail": tail, "delay": path_result["delay"]}
    return result


def moved_receiver(case, reference):
    """Which receiver's supply the case moves against the reference case."""
    moved = [receiver for receiver in RECEIVERS
             if abs(case["supply"][receiver] - reference["supply"][receiver]) > TOLERANCE]
    if len(moved) != 1:
        raise MeasureError(f"case {case['label']} must move exactly one supply against {reference['label']}, "
                           f"it moves {len(moved)}")
    return moved[0]


def change_pct(value, reference):
    return (value - reference) / reference * 100


def report(cases, reference_label, prefix=""):
    """Figures of every case against the reference case, in the order given."""
    labels = [case["label"] for case in cases]
    if len(set(labels)) != len(labels):
        raise MeasureError("a case label is given twice")
    if reference_label not in labels:
        raise MeasureError(f"no reference case {reference_label}")
    reference = cases[labels.index(reference_label)]
    figures = {}
    for receiver in RECEIVERS:
        figures[f"{prefix}{receiver}_tail_ua_{reference_label}"] = reference["figures"][receiver]["tail"] * 1e6
        figures[f"{prefix}{receiver}_delay_ps_{reference_label}"] = reference["figures"][receiver]["delay"] * 1e12
    worst = {}
    held = 0.0
    others = [case for case in cases if case["label"] != reference_label]
    if not others:
        raise MeasureError("no case besides the reference")
    for case in others:
        moved = moved_receiver(case, reference)
        for receiver in RECEIVERS:
            for quantity, unit, scale in (("tail", "ua", 1e6), ("delay", "ps", 1e12)):
                value = case["figures"][receiver][quantity]
                change = change_pct(value, reference["figures"][receiver][quantity])
                if receiver == moved:
                    figures[f"{prefix}{receiver}_{quantity}_{unit}_{case['label']}"] = value * scale
                    figures[f"{prefix}{receiver}_{quantity}_pct_{case['label']}"] = change
                    key = f"{prefix}{receiver}_{quantity}_change_max_pct"
                    if key not in worst or abs(change) > abs(worst[key]):
                        worst[key] = change
                else:
                    held = max(held, abs(change))
    figures.update(worst)
    figures[f"{prefix}held_receiver_change_max_pct"] = held
    return figures


def parse_cases(entries):
    cases = []
    for label, vdd_dq, vdd_dqs, path in entries:
        try:
            supply = {"dq": float(vdd_dq), "dqs": float(vdd_dqs)}
        except ValueError:
            raise MeasureError(f"case {label}: supplies '{vdd_dq}' and '{vdd_dqs}' are not numbers") from None
        if min(supply.values()) <= 0:
            raise MeasureError(f"case {label}: supplies must be positive")
        cases.append({"label": label, "supply": supply, "path": path})
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="receiver tail current and delay at supply differences")
    parser.add_argument("--case", nargs=4, action="append", required=True,
                        metavar=("LABEL", "VDD_DQ", "VDD_DQS", "TABLE"))
    parser.add_argument("--reference", required=True, help="label of the case with equal supplies")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--max-delay", type=float, default=60e-12)
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)
    try:
        cases = parse_cases(arguments.case)
        for case in cases:
            case["figures"] = case_figures(case["path"], case["supply"]["dq"], case["supply"]["dqs"],
                                           arguments.start, arguments.stop, arguments.max_delay)
        figures = report(cases, arguments.reference, arguments.prefix)
    except MeasureError as error:
        print(f"supply_difference: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
