"""Figures of the datasheet, written as PNG files into doc/."""
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]

# points of the lin bench: figure suffix, current, range
POINTS = [("1n", 1e-9, 1), ("3n", 3e-9, 1), ("10n", 10e-9, 1), ("30n", 30e-9, 1), ("80n", 80e-9, 1),
          ("100n", 0.1e-6, 2), ("300n", 0.3e-6, 2), ("1u", 1e-6, 2), ("3u", 3e-6, 2), ("10u", 10e-6, 2)]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def pyplot():
    # imported here so that the readers below work without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    pyplot().close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def run_figures(folder, bench, corner):
    # a post script's figures, as signoff leaves them in each run's folder
    path = pathlib.Path(folder) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unparsed figure {line.strip()!r}")
    return figures


def lin_errors(folder, corners):
    errors = {}
    for corner in corners:
        figures = run_figures(folder, "lin", corner)
        row = []
        for name, _, _ in POINTS:
            key = f"err_{name}_pct"
            if key not in figures or not math.isfinite(figures[key]):
                raise PlotError(f"{corner}: no figure {key}")
            row.append(figures[key])
        errors[corner] = row
    return errors


def nonlinearity(folder, corners):
    errors = lin_errors(folder, corners)
    figure, axes = pyplot().subplots(figsize=(6.4, 3.6))
    for corner, row in errors.items():
        for number, style in ((1, "o-"), (2, "s-")):
            currents = [current for (_, current, n) in POINTS if n == number]
            values = [value for value, (_, _, n) in zip(row, POINTS) if n == number]
            label = corner if number == 1 else None
            color = f"C{list(errors).index(corner)}"
            axes.plot(currents, values, style, color=color, label=label, markersize=4)
    axes.axhline(2, color="k", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="k", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("reading / fit - 1 (%)")
    axes.set_title("Nonlinearity, range 1 (circles) and range 2 (squares)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=4)
    figure.tight_layout()
    save(figure, "nonlinearity.png")


def read_table(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise PlotError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            raise PlotError(f"{path}: unparsed line {line[:60]!r}")
        if len(values) != len(names):
            raise PlotError(f"{path}: a line of {len(values)} values under {len(names)} names")
        rows.append(values)
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    return [time[k + 1] for k in range(len(time) - 1) if signal[k] < threshold <= signal[k + 1]]


def swap(folder, corner="tt", vdd=3.3):
    path = pathlib.Path(folder) / "spec" / "swapwave" / corner / "swapwave.dat"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    data = read_table(path)
    for name in ("time", "v(xdut.s)", "v(xdut.out)", "v(xdut.ev)"):
        if name not in data:
            raise PlotError(f"{path} has no column {name}")
    time = data["time"]
    edges = rising_edges(time, data["v(xdut.ev)"], vdd / 2)

    # the third event after each release: range 1 from 20 us, range 2 from 26 us
    range1 = [edge for edge in edges if 20e-6 < edge < 25e-6]
    range2 = [edge for edge in edges if 26e-6 < edge < 34e-6]
    if len(range1) < 3 or len(range2) < 3:
        raise PlotError(f"too few events: {len(range1)} in range 1 and {len(range2)} in range 2")
    cases = [("range 1, 100 nA", range1[2]), ("range 2, 10 uA", range2[2])]

    figure, axes = pyplot().subplots(3, 2, figsize=(7.0, 5.4), sharex="col")
    for column, (title, edge) in enumerate(cases):
        window = [k for k, t in enumerate(time) if edge - 100e-9 <= t <= edge + 400e-9]
        x = [(time[k] - edge) * 1e9 for k in window]
        for row, (name, label) in enumerate((("v(xdut.s)", "S (V)"), ("v(xdut.out)", "OUT (V)"),
                                             ("v(xdut.ev)", "EV (V)"))):
            axes[row][column].plot(x, [data[name][k] for k in window], linewidth=1)
            axes[row][column].grid(True, linewidth=0.3)
            if column == 0:
                axes[row][column].set_ylabel(label)
        axes[0][column].set_title(title, fontsize=10)
        axes[2][column].set_xlabel("time from the EV edge (ns)")
    figure.tight_layout()
    save(figure, "swap_waveform.png")


def load_params(path):
    from model.params import Params
    return Params.load(path) if path else Params.nominal()


def rate(folder, params_path, corner="tt"):
    from model import converter
    params = load_params(params_path)

    figure, axes = pyplot().subplots(figsize=(6.4, 3.8))
    # each range over the currents where the rules keep it
    spans = {1: (100e-12, 80e-9), 2: (64e-9, 10e-6)}
    for number, (low, high) in spans.items():
        currents = [low * (high / low) ** (k / 100) for k in range(101)]
        axes.plot(currents, [converter.rate(params, current, number) for current in currents],
                  label=f"model, range {number}")

    # the lin bench reports each reading against its one-point fit, so its points are drawn on the
    # model's rate at the fit current of their range
    if folder:
        errors = lin_errors(folder, [corner])[corner]
        fit = {1: 10e-9, 2: 1e-6}
        for number, marker in ((1, "o"), (2, "s")):
            scale = {n: converter.rate(params, fit[n], n) / fit[n] for n in (1, 2)}[number]
            points = [(current, scale * current * (1 + error / 100))
                      for error, (_, current, n) in zip(errors, POINTS) if n == number]
            axes.plot([p[0] for p in points], [p[1] for p in points], marker, color="k",
                      markersize=4, label=f"transistors, range {number}, {corner}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("event rate (Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "rate.png")


def hysteresis(params_path, t_stop=20e-3):
    from model import autorange
    params = load_params(params_path)

    # a log ramp from 30 nA to 150 nA and back, slow against the 156 us range-2 period at 64 nA
    low, high = 30e-9, 150e-9

    def current(time):
        phase = time / t_stop
        fraction = 2 * phase if phase < 0.5 else 2 * (1 - phase)
        return low * (high / low) ** fraction

    result = autorange.run(params, current, t_stop, max_step=250e-9)
    # the model gives RSEL, 0 for range 1
    changes = [(time, select + 1) for time, select in result.range_changes]
    if len(changes) < 2:
        raise PlotError(f"the model made {len(changes)} range changes on the ramp, not an up and a down")
    up = [current(time) for time, number in changes if number == 2 and time < t_stop / 2]
    down = [current(time) for time, number in changes if number == 1 and time > t_stop / 2]
    if up and down:
        print(f"up at {up[0] * 1e9:.1f} nA, down at {down[0] * 1e9:.1f} nA, "
              f"hysteresis {100 * (up[0] - down[0]) / up[0]:.1f}%")

    def range_at(time):
        level = 1
        for change_time, new_range in changes:
            if change_time <= time:
                level = new_range
        return level

    times = [t_stop * k / 2000 for k in range(2001)]
    figure, axes = pyplot().subplots(figsize=(6.4, 3.2))
    for part, style, label in (([t for t in times if t <= t_stop / 2], "-", "rising"),
                               ([t for t in times if t >= t_stop / 2], "--", "falling")):
        axes.step([current(t) for t in part], [range_at(t) for t in part], style, where="post",
                  label=label)
    axes.set_xscale("log")
    axes.set_yticks([1, 2])
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("range")
    axes.set_title("Range against input current, model", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "hysteresis.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet figures")
    commands = parser.add_subparsers(dest="figure", required=True)
    command = commands.add_parser("nonlinearity")
    command.add_argument("folder")
    command.add_argument("--corners", default=",".join(CORNERS))
    command = commands.add_parser("swap")
    command.add_argument("folder")
    command = commands.add_parser("rate")
    command.add_argument("folder", nargs="?")
    command.add_argument("--params")
    command = commands.add_parser("hysteresis")
    command.add_argument("--params")
    arguments = parser.parse_args()

    try:
        if arguments.figure == "nonlinearity":
            nonlinearity(arguments.folder, arguments.corners.split(","))
        elif arguments.figure == "swap":
            swap(arguments.folder)
        elif arguments.figure == "rate":
            rate(arguments.folder, arguments.params)
        else:
            hysteresis(arguments.params)
    except (PlotError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
