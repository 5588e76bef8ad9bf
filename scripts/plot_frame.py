#!/usr/bin/env python3
# ==========================================================================
# plot_frame.py : frame waveforms of the channel bench to PNG
# ==========================================================================

import argparse
import os
import sys

import measure

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the frame bench's waveforms")
    parser.add_argument("data", help="frame.dat written by benches/frame.sp")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        table = measure.read_table(args.data)
        time = measure.column(table, "time", args.data) * 1e6
        traces = [(name, measure.column(table, name, args.data))
                  for name in ("v(out)", "v(xdut.cap)", "v(xdut.gp)", "v(xdut.gn)")]
        detector = measure.column(table, "v(det)", args.data) * 1e3
    except measure.DataError as error:
        print(f"plot_frame.py: {error}", file=sys.stderr)
        return 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for name, values in traces:
        upper.plot(time, values, label=name.replace("xdut.", ""), linewidth=1)
    upper.set_ylabel("V")
    upper.legend(loc="center right", fontsize=8)
    upper.grid(alpha=0.3)
    if args.title:
        upper.set_title(args.title, fontsize=10)
    lower.plot(time, detector, color="black", linewidth=1)
    lower.set_ylim(-20, 5)
    lower.set_ylabel("v(det), mV")
    lower.set_xlabel("time, us")
    lower.grid(alpha=0.3)
    figure.tight_layout()

    # written under a temporary name, so a failed save leaves nothing behind
    temporary = args.out + ".tmp.png"
    figure.savefig(temporary, dpi=90)
    os.replace(temporary, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
