"""Splits the offset of each mismatch sample into the parts of the follower, current-source and switch pairs."""

import argparse
import sys
from pathlib import Path

import numpy

from record import figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", default="build/offset_budget/nominal", type=Path)
    parser.add_argument("--draws", default="build/offset_budget/draws", type=Path)
    arguments = parser.parse_args()

    sensitivity = figures(arguments.nominal / "spec/threshold_sensitivity/tt")
    nominal = sensitivity["offset_mv"]
    folders = sorted((arguments.draws / "spec/offset_draws").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    samples = [figures(folder) for folder in folders]
    missing = [folder.name for folder, values in zip(folders, samples) if "offset_mv" not in values]
    if not samples or missing:
        sys.exit(f"samples without an offset: {', '.join(missing) or 'no sample folder'}")

    def part(name, side):
        return numpy.array([values[f"delvto_{name}_{side}"] for values in samples])

    follower = sensitivity["sensitivity_follower_signal"] * part("follower", "signal") + sensitivity["sensitivity_follower_reset"] * part("follower", "reset")
    source = sensitivity["sensitivity_source_signal"] * (part("source1", "signal") + part("source2", "signal"))
    source += sensitivity["sensitivity_source_reset"] * (part("source1", "reset") + part("source2", "reset"))
    switch = sum(sensitivity[f"sensitivity_switch_{kind}_{side}"] * part(f"switch_{kind}", side) for kind in "np" for side in ("signal", "reset"))
    offset = numpy.array([values["offset_mv"] for values in samples])
    remainder = offset - nominal - follower - source - switch

    def sigma(values):
        return numpy.std(values, ddof=1)

    print(f"samples = {len(samples)}")
    print(f"follower_part_mv = {sigma(follower):.3f}")
    print(f"source_part_mv = {sigma(source):.3f}")
    print(f"switch_part_mv = {sigma(switch):.4f}")
    print(f"remainder_mv = {sigma(remainder):.3f}")
    print(f"follower_source_correlation = {numpy.corrcoef(follower, source)[0, 1]:.2f}")
    print(f"offset_sigma_mv = {sigma(offset):.3f}")


if __name__ == "__main__":
    main()
