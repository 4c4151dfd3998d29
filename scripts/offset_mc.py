"""Mean and sigma of the filter's output offset over the samples of one offset run."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from fromb import benchpost  # noqa: E402

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
FIGURE_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


def sample_folders(out, corner):
    bench = os.path.join(out, "spec", "offset")
    if not os.path.isdir(bench):
        raise FileNotFoundError(f"{bench} is missing")
    folders = {}
    for name in os.listdir(bench):
        match = SAMPLE_FOLDER.match(name)
        if match and match["corner"] == corner:
            folders[int(match["index"])] = os.path.join(bench, name)
    return folders


def signed_offset_mv(folder):
    """The sample's offset with its sign, cross-checked against the magnitude that signoff judged.

    The bench's post script prints only the magnitude, so the sign comes from the same
    output samples, read from the run's own record.
    """
    log = os.path.join(folder, "post.log")
    if not os.path.isfile(log):
        raise ValueError("no post.log")
    found = FIGURE_LINE.findall(open(log).read())
    if len(found) != 1:
        raise ValueError("no offset_mv figure in post.log")
    magnitude = float(found[0])

    start, count = benchpost.offset.__defaults__
    samples = benchpost.output_samples(os.path.join(folder, "offset.raw"), start, count)
    signed = samples.mean() * 1e3
    if not np.isclose(abs(signed), magnitude, rtol=1e-3, atol=1e-4):
        raise ValueError(f"record gives {abs(signed):.4f} mV against offset_mv = {magnitude:.4f}")
    return signed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of the signoff offset run")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    args = parser.parse_args(argv)

    folders = sample_folders(args.out, args.corner)
    offsets, failures = {}, {}
    for index in range(1, args.samples + 1):
        if index not in folders:
            failures[index] = "no run folder"
            continue
        try:
            offsets[index] = signed_offset_mv(folders[index])
        except (OSError, ValueError) as error:
            failures[index] = str(error)

    for index in sorted(failures):
        print(f"sample {index}: no figure ({failures[index]})", file=sys.stderr)
    if len(offsets) < 2:
        print("offset_mc: fewer than two samples with a figure", file=sys.stderr)
        return 1

    values = np.array([offsets[index] for index in sorted(offsets)])
    print(f"samples = {values.size}")
    print(f"offset_mean_mv = {values.mean():.4f}")
    print(f"offset_sigma_mv = {values.std(ddof=1):.4f}")
    print(f"offset_worst_mv = {np.abs(values).max():.4f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
