#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import ratio_error  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
OUTPUTS = [(output, ratio, output.upper()) for output, ratio, _ in ratio_error.OUTPUTS]
LOOPS = [("gcol", "column"), ("gup", "up"), ("gdn", "ISNK20"), ("g1", "ISNK10"), ("g2", "ISNK5"), ("g3", "ISNK2P5")]
SIZE = (6.4, 4.0)
DPI = 100


def folder(spec, bench, corner):
    path = spec / bench / corner
    if not path.is_dir():
        raise MeasurementError(f"no run folder {path}")
    return path


def save(figure, out, name):
    figure.tight_layout()
    path = out / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    wrdata.note(f"wrote {path}")


def ratio_error(spec, out):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for vdd, style in (("2.7", "--"), ("3.6", "-")):
            table = wrdata.read(folder(spec, "ratio", f"{corner}_vdd_{vdd}") / "ratio_together.dat")
            reference = table.column("i_iref")
            for index, (output, ratio, label) in enumerate(OUTPUTS):
                voltage = table.column("v_src" if output == "isrc20" else "v_snk")
                error = 100 * (table.column("i_" + output) / (ratio * reference) - 1)
                axis.plot(voltage, error * 1e3, style, color=f"C{index}",
                          label=f"{label}" if vdd == "3.6" else None)
        axis.set_title(corner)
        axis.set_xlabel("bench voltage (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("ratio error (0.001 %)")
    axes[0].legend(fontsize=7)
    save(figure, out, "ratio_error.png")


def mismatch(spec, out):
    samples = sorted((spec / "match").glob("tt_sample_*"))
    if not samples:
        raise MeasurementError(f"no mismatch samples in {spec / 'match'}")
    errors = {}
    for sample in samples:
        text = (sample / "run.log").read_text()
        for name in ("err_2p5_pct", "err_5_pct", "err_10_pct", "err_snk20_pct", "err_src20_pct"):
            found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise MeasurementError(f"{sample / 'run.log'}: {len(found)} values of {name}")
            errors.setdefault(name, []).append(float(found[0]))

    # report each output's sigma
    for name, values in errors.items():
        wrdata.note(f"{name}: sigma {np.std(values, ddof=1):.4f} % over {len(values)} samples, "
                    f"mean {np.mean(values):+.4f} %")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(errors["err_2p5_pct"], bins=10, color="C4", edgecolor="black")
    axis.set_xlabel("ISNK2P5 ratio error (%)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(samples)} fixed-seed mismatch samples, tt, mid-window")
    save(figure, out, "mismatch_2p5.png")
    return {name: float(np.std(values, ddof=1)) for name, values in errors.items()}


def loop_gain(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for index, (loop, label) in enumerate(LOOPS):
        table = wrdata.read(folder(spec, "loops", "tt") / f"loop_{loop}_0.5.dat")
        frequency = table.column("frequency")
        gain = table.column("t_re") + 1j * table.column("t_im")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=f"C{index}", label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=f"C{index}")
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.axhline(0, color="black", linewidth=0.5)
    magnitude.legend(fontsize=7, ncol=3)
    phase.set_ylabel("phase of loop gain (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, out, "loop_gain.png")


def normalised(table, finals, output):
    return 100 * (table.column("i_" + output) / finals.column("i_" + output)[0])


def startup(spec, out):
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True)
    for axis, bench, title in ((axes[0], "startup", "VDD ramped over 10 us, EN tied to VDD"),
                               (axes[1], "enable", "EN low from 2 us to 12 us")):
        run = folder(spec, bench, "tt")
        table = wrdata.read(run / f"{bench}_event.dat")
        finals = wrdata.read(run / f"{bench}_final.dat")
        time = table.column("time") * 1e6
        for index, (output, _, label) in enumerate(OUTPUTS):
            axis.plot(time, normalised(table, finals, output), color=f"C{index}", label=label)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_ylim(-5, 160)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("output / final (%)")
    axes[0].legend(fontsize=7)
    save(figure, out, "startup.png")


def step(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    run = folder(spec, "step", "tt")
    table = wrdata.read(run / "step_event_0.dat")
    finals = wrdata.read(run / "step_final_0.dat")
    time = table.column("time") * 1e6
    for index, (output, _, label) in enumerate(OUTPUTS):
        axis.plot(time, normalised(table, finals, output) - 100, color=f"C{index}", label=label)
    axis.set_xlim(1.9, 2.4)
    axis.set_ylim(-0.5, 0.5)
    axis.set_title("1 V step of every bench voltage at 2 us, tt", fontsize=9)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("deviation from final (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "step.png")


def isolation(spec, out):
    events = (("sink_switch", "isnk20", "ISNK20's switch open from 2 us to 7 us", (1.9, 2.15), (6.9, 7.15)),
              ("starve", "isnk10", "ISNK10 at 0 V through 1 kOhm from 2 us to 12 us", (1.9, 2.15), (11.9, 12.4)))
    figure, axes = plt.subplots(2, 2, figsize=(9.6, 6.4), sharey=True)
    for row, (bench, event_output, title, opening, closing) in enumerate(events):
        for corner, style in zip(CORNERS, ("-", "--", ":")):
            run = folder(spec, bench, corner)
            table = wrdata.read(run / f"{bench}_event.dat")
            finals = wrdata.read(run / f"{bench}_final.dat")
            time = table.column("time") * 1e6
            for index, (output, _, label) in enumerate(OUTPUTS):
                if output == event_output:
                    continue
                for axis in axes[row]:
                    axis.plot(time, normalised(table, finals, output) - 100, color=f"C{index}", linestyle=style,
                              linewidth=1, label=f"{label}, {corner}")
        for axis, window, edge in ((axes[row][0], opening, "start"), (axes[row][1], closing, "end")):
            axis.set_xlim(*window)
            axis.set_ylim(-2, 2)
            axis.set_title(f"{title}, {edge}", fontsize=9)
            axis.set_xlabel("time (us)")
            axis.grid(True, alpha=0.3)
        axes[row][0].set_ylabel("other outputs, deviation (%)")
    axes[0][1].legend(fontsize=6, ncol=2)
    save(figure, out, "isolation.png")


def compliance(spec, out):
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        run = folder(spec, "model", corner)
        for source, style in (("transistors", "-"), ("model", "--")):
            table = wrdata.read(run / f"{source}_2p7v_27c_sweep.dat")
            reference = table.column("i_iref")
            for index, (output, ratio, label) in enumerate(OUTPUTS):
                share = 100 * table.column("i_" + output) / (ratio * reference)
                axis.plot(table.column("drop_" + output), share, style, color=f"C{index}",
                          label=label if source == "transistors" else None)
        axis.axvspan(1.4, 2.7 - 0.4, color="0.9")
        axis.set_title(f"{corner}, 2.7 V, 27 C", fontsize=9)
        axis.set_xlabel("pin voltage from its own rail (V)")
        axis.set_ylim(-5, 110)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("output / (ratio x I(IREF)) (%)")
    axes[0].legend(fontsize=7, loc="lower right")
    save(figure, out, "compliance.png")


def model_map(path, out):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 9 and fields[0] in CORNERS and fields[8] in ("met", "missed"):
            rows.append((fields[0], float(fields[1]), float(fields[2]), float(fields[4])))
    if not rows:
        raise MeasurementError(f"{path}: no rows of the model map")
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        for supply, style in ((2.7, "--"), (3.6, "-")):
            points = sorted((temp, error) for name, vdd, temp, error in rows if name == corner and vdd == supply)
            if not points:
                raise MeasurementError(f"{path}: no rows at {corner}, {supply} V")
            temps, errors = zip(*points)
            axis.plot(temps, errors, style, color=f"C{index}", label=f"{corner}, {supply} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("worst ratio error in the window (%)")
    axis.set_title("Verilog-A model, fitted at each corner", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    save(figure, out, "model_map.png")


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run of the whole circuit.")
    parser.add_argument("spec", type=pathlib.Path, help="the run's spec folder, build/signoff/guidor/spec")
    parser.add_argument("--model-map", type=pathlib.Path, required=True, help="the model map, runs/model_map.txt")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"), help="folder of the PNGs")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        raise MeasurementError(f"no run folder {args.spec}")
    args.out.mkdir(parents=True, exist_ok=True)

    ratio_error(args.spec, args.out)
    sigmas = mismatch(args.spec, args.out)
    loop_gain(args.spec, args.out)
    startup(args.spec, args.out)
    step(args.spec, args.out)
    isolation(args.spec, args.out)
    compliance(args.spec, args.out)
    model_map(args.model_map, args.out)
    wrdata.report([(f"sigma_{name}", value) for name, value in sigmas.items()])


if __name__ == "__main__":
    wrdata.run(main)
