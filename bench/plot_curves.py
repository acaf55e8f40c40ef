# Datasheet curves from the run logs of a signoff run: plot_curves.py RUN COMMIT [FOLDER]

import os
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
NETLIST = "schematic with extracted bandgap core and sense resistor"
HERE = os.path.dirname(os.path.abspath(__file__))


def fail(message):
    sys.exit("plot_curves: " + message)


def read_curves(run):
    reader = subprocess.run(["tclsh", os.path.join(HERE, "run_figures.tcl"), "curves", run],
                            capture_output=True, text=True)
    if reader.returncode != 0:
        fail(reader.stderr.strip() or f"run_figures.tcl exited with {reader.returncode}")

    curves = {}
    for line in reader.stdout.splitlines():
        fields = line.split()
        try:
            curve, corner, x, y = fields[0], fields[1], float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            fail(f"unreadable line from run_figures.tcl: {line!r}")
        if len(fields) != 4:
            fail(f"unreadable line from run_figures.tcl: {line!r}")
        xs, ys = curves.setdefault((curve, corner), ([], []))
        xs.append(x)
        ys.append(y)

    expected = [(curve, corner) for curve in ("tempco", "line", "compliance", "trim")
                for corner in CORNERS]
    expected += [(curve, "tt") for curve in ("cal_rext", "cal_code", "cal_done", "cal_end")]
    missing = [f"{curve} at {corner}" for curve, corner in expected if (curve, corner) not in curves]
    if missing:
        fail("no curve " + ", ".join(missing))
    return curves


def new_figure(pyplot, rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=True)
    return figure, axes


def finish(pyplot, figure, title, caption, path):
    figure.suptitle(title, fontsize=11)
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, color="#444444")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"plot_curves: {path}, {os.path.getsize(path) // 1024} kB")


def corner_plot(pyplot, curves, curve, xlabel, ylabel, title, caption, path, marker="o"):
    figure, axes = new_figure(pyplot)
    for corner in CORNERS:
        xs, ys = curves[(curve, corner)]
        axes.plot(xs, ys, marker=marker, markersize=3, linewidth=1,
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(pyplot, figure, title, caption, path)


def calibration_plot(pyplot, curves, caption, path):
    times, rext = curves[("cal_rext", "tt")]
    _, codes = curves[("cal_code", "tt")]
    _, done = curves[("cal_done", "tt")]
    (t_done,), (final_code,) = curves[("cal_end", "tt")]
    done_at = times[0] + t_done

    figure, (upper, lower) = new_figure(pyplot, rows=2)
    upper.plot(times, rext, linewidth=1, color=COLOURS["tt"])
    upper.set_ylabel("V(REXT) (V)")
    upper.ticklabel_format(axis="y", useOffset=False)
    upper.grid(True, linewidth=0.3)

    lower.step(times, codes, where="post", linewidth=1, color="#333333", label="code")
    lower.set_ylabel("code")
    lower.set_ylim(-2, 66)
    lower.set_yticks([0, 16, 32, 48, 64])
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    level = lower.twinx()
    level.step(times, done, where="post", linewidth=1, color="#d62728")
    level.set_ylim(-0.1, 1.5)
    level.set_yticks([0, 1])
    level.set_ylabel("DONE", color="#d62728")
    for axes in (upper, lower):
        axes.axvline(done_at, linestyle="--", linewidth=0.8, color="#d62728")
    lower.annotate(f"code {final_code:.0f}, DONE {t_done:.1f} us after the ramp",
                   (done_at, 56), xytext=(-5, 0), textcoords="offset points",
                   ha="right", va="center", fontsize=8)
    finish(pyplot, figure, "Calibration at tt after a 10 us supply ramp", caption, path)


def main(run, commit, folder):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        fail(f"COMMIT must be the hash of the run's commit, not {commit!r}")
    if not os.path.isdir(folder):
        fail(f"no folder {folder}")
    curves = read_curves(run)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        fail("matplotlib is not installed here; make plots makes its own environment")

    caption = f"signoff/pyrcal.toml run on commit {commit}, {NETLIST}"
    corner_plot(pyplot, curves, "tempco", "temperature (C)", "IOUT (uA)",
                "IOUT over temperature, code held from its search",
                caption, os.path.join(folder, "iout_temperature.png"))
    corner_plot(pyplot, curves, "compliance", "output voltage (V)", "IOUT (uA)",
                "IOUT against output voltage at code 32",
                caption, os.path.join(folder, "iout_vout.png"))
    corner_plot(pyplot, curves, "line", "VDDA (V)", "IOUT (uA)",
                "IOUT against VDDA at code 32, output at 1.5 V",
                caption, os.path.join(folder, "iout_vdda.png"))
    corner_plot(pyplot, curves, "trim", "trim code", "RS (kohm)",
                "Sense resistor against trim code",
                caption, os.path.join(folder, "rs_code.png"), marker=".")
    calibration_plot(pyplot, curves, caption, os.path.join(folder, "calibration.png"))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_curves.py RUN COMMIT [FOLDER]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "doc")
