#!/usr/bin/env python3
# ==============================================================================
# model_records.py : long records of the channel from the model
# ==============================================================================

import argparse
import csv
import io
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GENERATOR = "scripts/model_records.py"

LINEARITY_CURRENTS = np.arange(5, 221, 1) * 1e-9
SHUNT_OHM = 20e6
EFFICIENCY_CURRENT = 10e-9
BIAS_CURRENTS = (5e-9, 10e-9, 200e-9)
TEMPERATURES_C = np.arange(-20, 86, 5)
LOW_SHUNT_OHM = 250e3
LOW_SHUNT_CURRENTS = (10e-9, 100e-9)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def source_line(what, params_path, params):
    return (f"# {GENERATOR} {what}, from {params_path} "
            f"(model parameters of the {params.corner} corner at {params.temp_c:g} C)")


def write_csv(path, first_line, names, rows):
    """Written whole to a temporary file and moved in, so a failure leaves
    no partial record."""
    text = io.StringIO()
    text.write(first_line + "\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(names)
    for row in rows:
        writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text.getvalue())
    os.replace(temporary, path)


def save_figure(figure, path):
    temporary = path.with_suffix(".tmp.png")
    figure.tight_layout()
    figure.savefig(temporary, dpi=80)
    plt.close(figure)
    os.replace(temporary, path)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def linearity(params, params_path, out):
    steps, deviation = model.transfer(params, LINEARITY_CURRENTS)
    inl = float(np.max(np.abs(deviation)))
    rows = [(current * 1e9, step, value) for current, step, value in zip(LINEARITY_CURRENTS, steps, deviation)]
    write_csv(out / "model_linearity.csv", source_line(f"linearity, INL {inl:.4f} % FS", params_path, params),
              ("current_na", "output_step_v", "deviation_pct_fs"), rows)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(LINEARITY_CURRENTS * 1e9, deviation, color="black", linewidth=1)
    axis.set_xlabel("photocurrent, nA")
    axis.set_ylabel("deviation, % FS")
    axis.set_title(f"Model transfer against the end-point line, {params.corner}, INL {inl:.3f} % FS", fontsize=9)
    axis.grid(alpha=0.3)
    save_figure(figure, out / "model_linearity.png")
    return [("inl_pct", inl)]


def noise(params, params_path, out):
    terms, kept = model.noise_budget(params)
    rows = [(name, value, "yes" if keep else "no, common to both samples") for name, value, keep in terms]
    rows.append(("two-sample total", kept, "yes"))
    condition = f"noise at {params.noise.current_a * 1e9:g} nA and {params.noise.temp_c:g} C"
    write_csv(out / "model_noise.csv", source_line(condition, params_path, params),
              ("term", "electrons_rms", "kept"), rows)

    names = [name for name, _, _ in terms] + ["two-sample total"]
    values = [value for _, value, _ in terms] + [kept]
    colours = ["black" if keep else "lightgrey" for _, _, keep in terms] + ["tab:blue"]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.bar(names, values, color=colours)
    axis.axhline(1000, color="black", linestyle="--", linewidth=0.8, label="stretch limit")
    axis.set_ylabel("electrons rms")
    axis.set_title(f"Model noise terms, {condition}, {params.corner} parameters (grey: cancelled)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    save_figure(figure, out / "model_noise.png")
    return [(f"noise_{name}_e", value) for name, value, _ in terms] + [("read_noise_two_sample_e", kept)]


def temperature(params, params_path, out):
    rows = []
    for temp_c in TEMPERATURES_C:
        biases = [model.bias(params, current, temp_c) for current in BIAS_CURRENTS]
        efficiency = model.efficiency(params, EFFICIENCY_CURRENT, SHUNT_OHM, temp_c)
        rows.append((temp_c, *[value * 1e3 for value in biases], efficiency * 100))
    names = ("temp_c", *[f"bias_{current * 1e9:g}na_mv" for current in BIAS_CURRENTS],
             f"efficiency_{EFFICIENCY_CURRENT * 1e9:g}na_pct")
    write_csv(out / "model_temperature.csv",
              source_line(f"bias and efficiency into {SHUNT_OHM / 1e6:g} MOhm against temperature",
                          params_path, params), names, rows)

    table = np.array(rows)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for index, current in enumerate(BIAS_CURRENTS):
        upper.plot(table[:, 0], table[:, 1 + index], label=f"{current * 1e9:g} nA", linewidth=1)
    upper.set_ylabel("detector bias, mV")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    upper.set_title(f"Model detector interface against temperature, {params.corner} process", fontsize=9)
    lower.plot(table[:, 0], table[:, -1], color="black", linewidth=1)
    lower.set_ylabel(f"efficiency at {EFFICIENCY_CURRENT * 1e9:g} nA, %")
    lower.set_xlabel("temperature, C")
    lower.grid(alpha=0.3)
    save_figure(figure, out / "model_temperature.png")
    return [("efficiency_min_pct", float(np.min(table[:, -1]))),
            ("bias_worst_mv", float(table[:, 1:-1].flat[np.argmax(np.abs(table[:, 1:-1]))]))]


def low_shunt(params, params_path, out):
    rows, figures = [], []
    for current in LOW_SHUNT_CURRENTS:
        share, detector = model.operating_point(params, current, LOW_SHUNT_OHM)
        rows.append((current * 1e9, LOW_SHUNT_OHM / 1e3, share * current * 1e9, share * 100, detector * 1e3))
        figures.append((f"low_shunt_efficiency_{current * 1e9:g}na_pct", share * 100))
    write_csv(out / "model_low_shunt.csv",
              source_line(f"detector with a {LOW_SHUNT_OHM / 1e3:g} kOhm shunt, settled", params_path, params),
              ("current_na", "shunt_kohm", "input_current_na", "efficiency_pct", "bias_mv"), rows)
    return figures


RECORDS = {"linearity": linearity, "noise": noise, "temperature": temperature, "low-shunt": low_shunt}


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the channel from the model")
    parser.add_argument("record", choices=[*RECORDS, "all"])
    parser.add_argument("--params", required=True, type=Path,
                        help="model_parameters.json written by the model bench")
    parser.add_argument("--out", default=Path("build/model/records"), type=Path)
    args = parser.parse_args(argv)
    try:
        params = model.load(args.params)
        args.out.mkdir(parents=True, exist_ok=True)
        names = list(RECORDS) if args.record == "all" else [args.record]
        figures = []
        for name in names:
            figures += RECORDS[name](params, args.params, args.out)
    except model.ModelError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
