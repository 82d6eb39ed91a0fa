"""Model against the whole converter at five currents, parameters from this corner's own runs."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import converter, extract, spice  # noqa: E402
from model.extract import Segment  # noqa: E402

# charge per event is taken at 50 nA and 1 uA, and the five compared points lie elsewhere.
# A new range starts with a reset; inside a range the current steps, and after a range-2 step
# or release the regulated common gate needs 2 to 5 us before the periods settle. Each segment
# holds its events at the slow corners even when the first one falls just before the settling
# time ends; at 80 nA the first event comes up to 1.8 us after the release (ss_hot). Events
# cost most of the CPU time, about a thousand time steps each. The dark ramp starts 8 us after
# the step to zero: an event just before the step leaves OUT settling for about 5 us, which
# read as -1.1 pA at tt with a 3 us wait
SCHEDULE = [
    Segment("80n", 80e-9, 1, 5.2e-6, "point"),
    Segment("q1", 50e-9, 1, 5.8e-6, "charge", settle=1e-6),
    Segment("30n", 30e-9, 1, 13.5e-6, "point", settle=1e-6),
    Segment("dark", 0.0, 1, 25e-6, "dark", settle=8e-6),
    Segment("q2", 1e-6, 2, 28e-6, "charge", settle=5e-6),
    Segment("2u", 2e-6, 2, 20.5e-6, "point", settle=3e-6),
    Segment("3u", 3e-6, 2, 15e-6, "point", settle=3e-6),
    Segment("10u", 10e-6, 2, 6e-6, "point", settle=2e-6),
]


def compare(params, data, schedule):
    errors = []
    for segment in schedule:
        if segment.role != "point":
            continue
        measured = 1.0 / extract.segment_period(data, segment)
        modelled = converter.rate(params, segment.current, segment.range_number)
        errors.append((segment.name, 100.0 * (modelled / measured - 1.0)))
    return errors


def worst(errors):
    if not errors:
        raise extract.ExtractionError("no points to compare")
    return max(abs(error) for _, error in errors)


def main():
    corner = spice.environment("SIGNOFF_CORNER")
    blocks, cpu_blocks = extract.run_blocks()
    data, cpu_segments = extract.run_segments("segments", SCHEDULE)
    roles = {segment.name: segment for segment in SCHEDULE}
    params = extract.parameters(blocks, data, roles["q1"], roles["q2"], corner,
                                "block runs and converter segments of the model bench", roles["dark"])
    params.save(os.path.join(spice.environment("SIGNOFF_DIR"), "params.json"))

    errors = compare(params, data, SCHEDULE)
    figures = [(f"err_{name}_pct", error) for name, error in errors]
    figures += extract.report_parameters(params)
    figures += [("cpu_blocks_s", cpu_blocks), ("cpu_segments_s", cpu_segments)]
    figures.append(("err_pct", worst(errors)))
    extract.evmeas.report_all(figures)


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractionError, spice.SimulationError, extract.evmeas.MeasureError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
