#!/usr/bin/env python3
"""Mean and sigma of the regulated drain over the mismatch samples of one signoff sim run."""

import argparse
import math
import os
import re
import statistics
import sys

FIGURES = ("vd_min_v", "vd_max_v")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SampleError(RuntimeError):
    """A sample whose figures cannot be read."""


def read_figures(path):
    """Every 'name = number' line that the bench's post script printed into post.log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for line in lines:
        match = LINE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def sample_drain(path):
    found = read_figures(path)
    values = {}
    for name in FIGURES:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise SampleError(f"{path}: {name} printed {len(printed)} times")
        try:
            values[name] = float(printed[0])
        except ValueError as error:
            raise SampleError(f"{path}: {name} = {printed[0]} is not a number") from error
        if not math.isfinite(values[name]):
            raise SampleError(f"{path}: {name} is {printed[0]}")
    if values["vd_min_v"] > values["vd_max_v"]:
        raise SampleError(f"{path}: vd_min_v above vd_max_v")
    values["vd_mid_v"] = 0.5 * (values["vd_min_v"] + values["vd_max_v"])
    return values


def collect(out, bench, corner, count):
    """Drain figures of samples 1 to count; raises naming every sample that is missing or unparsed."""
    samples, faults = [], []
    for sample in range(1, count + 1):
        path = os.path.join(out, "spec", bench, f"{corner}_sample_{sample}", "post.log")
        try:
            samples.append(sample_drain(path))
        except SampleError as error:
            faults.append(f"sample {sample}: {error}")
    if faults:
        raise SampleError(f"{len(faults)} of {count} samples gave no figures:\n  " + "\n  ".join(faults))
    return samples


def summary(samples):
    if len(samples) < 2:
        raise SampleError(f"{len(samples)} samples, a sigma needs two or more")
    result = {}
    for name in (*FIGURES, "vd_mid_v"):
        values = [sample[name] for sample in samples]
        result[name] = {"mean": statistics.fmean(values), "sigma": statistics.stdev(values),
                        "least": min(values), "greatest": max(values)}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--bench", default="failsafe_low")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        result = summary(collect(args.out, args.bench, args.corner, args.samples))
    except SampleError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(f"{args.bench} at {args.corner}, {args.samples} mismatch samples from {args.out}")
    print(f"{'figure':10} {'mean (V)':>9} {'sigma (mV)':>11} {'least (V)':>10} {'greatest (V)':>13}")
    for name, row in result.items():
        print(f"{name:10} {row['mean']:9.4f} {row['sigma'] * 1e3:11.2f} {row['least']:10.4f} {row['greatest']:13.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
