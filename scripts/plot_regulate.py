#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_regulate.py  --  datasheet plot of the regulate bench
# ------------------------------------------------------------------------------
"""Plots VOUT and the load current of the regulate bench at each corner.

Reads the regulate.dat files that a sign-off run leaves in
build/signoff/regulator/spec/regulate/CORNER/ and writes one PNG.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcm_measure  # noqa: E402

CORNERS = ("slow", "tt", "fast")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default="build/signoff/regulator/spec/regulate")
    parser.add_argument("--output", default="doc/regulate.png")
    arguments = parser.parse_args(argv)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        data = dcm_measure.read_wrdata(Path(arguments.runs) / corner / "regulate.dat")
        time = data["time"] * 1e9
        upper.plot(time, data["v_vout"] * 1e3, linewidth=0.7, label=corner)
        if corner == "tt":
            lower.plot(time, data["i_load"] * 1e3, color="black", linewidth=0.8)

    for level in (675, 700, 725):
        upper.axhline(level, color="grey", linewidth=0.5, linestyle=":")
    upper.set_ylabel("VOUT (mV)")
    upper.set_ylim(640, 760)
    upper.legend(loc="upper left", fontsize=8, ncol=3)
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
