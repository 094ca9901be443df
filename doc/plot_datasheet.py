import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("ss", "tt", "ff")
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}


def finish(figure, axes, labels, title, legend, output):
    """Label a plot's axes, title and legend, and write it."""
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title)
    axes.legend(loc=legend)
    figure.tight_layout()
    figure.savefig(output)


def gm_over_temperature(values, output):
    """Plot tap-1 gm against temperature at 1.8 V for each corner."""
    points = {corner: [] for corner in CORNERS}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "gm_tap1":
                continue
            match = re.fullmatch(r"(\w+) temp=([-\d.]+) vdd=1\.8", row["where"])
            if match:
                points[match.group(1)].append((float(match.group(2)), float(row["value"])))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        if not points[corner]:
            raise SystemExit(f"{values}: no gm_tap1 values at {corner} and 1.8 V")
        temperature, gm = zip(*sorted(points[corner]))
        axes.plot(temperature, gm, "o-", color=COLOURS[corner], label=corner)
    for level, style in ((180, "-"), (220, "-"), (188, ":"), (212, ":")):
        axes.axhline(level, color="grey", linestyle=style, linewidth=0.8)
    finish(figure, axes, ("Temperature (C)", "Tap-1 pair gm (uS)"),
           "gm after the 27 C trim, 1.8 V, core extracted", "lower left", output)


def wake_current(folder, output):
    """Plot the core current after en rises, at 0 C, for each corner."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        path = Path(folder) / f"{corner}_temp_0" / "current.txt"
        data = np.loadtxt(path)
        axes.plot((data[:, 0] - 5e-6) * 1e6, data[:, 1] * 1e6, color=COLOURS[corner], label=corner)
    axes.set_xlim(-1, 10)
    finish(figure, axes, ("Time after en rises (us)", "Core current (uA)"),
           "Wake from power-down at 0 C, core extracted", "lower right", output)


def printed_figure(log, name):
    """Return the value that a bench printed as `name = number` in its log."""
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if match:
            return float(match.group(1))
    raise SystemExit(f"{log}: no {name}")


def stage_settling(folder, output):
    """Plot stage 1's differential output in the amplify phases of both steps at tt, 27 C and ff, 85 C."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for run, corner, label in (("tt_temp_27", "tt", "tt, 27 C"), ("ff_temp_85", "ff", "ff, 85 C")):
        data = np.loadtxt(Path(folder) / run / "stage.txt")
        for step, style in (("small", ":"), ("large", "-")):
            start = printed_figure(Path(folder) / run / "command.log", f"{step}_positive_amplify_start")
            window = (data[:, 0] >= start - 20e-9) & (data[:, 0] <= start + 390e-9)
            axes.plot((data[window, 0] - start) * 1e9, data[window, 2] * 1e3, style, color=COLOURS[corner],
                      label=f"{label}, {'20' if step == 'small' else '50'} mV step")
    finish(figure, axes, ("Time after the amplify phase starts (ns)", "Stage 1 differential output (mV)"),
           "Gain-of-4 stage 1, core extracted", "lower right", output)


def model_agreement(folder, output):
    """Plot the model's tap-1 current error against the transistors over the codes at 27 C."""
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = np.loadtxt(Path(folder) / f"{corner}_temp_27" / "model_vs_transistors.csv", delimiter=",", skiprows=1)
        if data.shape != (64, 4):
            raise SystemExit(f"{folder}: the {corner} comparison does not hold 64 codes")
        axes.plot(data[:, 0], data[:, 3], ".-", color=COLOURS[corner], label=corner)
    for level in (-2.0, 2.0):
        axes.axhline(level, color="grey", linewidth=0.8)
    axes.set_ylim(-2.5, 2.5)
    finish(figure, axes, ("Code", "Tap-1 current, model over transistors (%)"),
           "Verilog-A model at 27 C, against the core extracted", "lower right", output)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/faltrim", help="the run's output folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    gm_over_temperature(run / "spec" / "values.csv", Path(arguments.out) / "gm_tap1_temperature.png")
    wake_current(run / "spec" / "wake", Path(arguments.out) / "wake_current.png")
    stage_settling(run / "spec" / "stage", Path(arguments.out) / "stage_settling.png")
    model_agreement(run / "spec" / "model", Path(arguments.out) / "model_agreement.png")


if __name__ == "__main__":
    main()
