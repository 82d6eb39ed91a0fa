"""Range hysteresis and steady range of the model with the controller's rules, gains from this corner's own runs."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import converter, extract, hysteresis, spice  # noqa: E402
from model.extract import Segment  # noqa: E402

# range 1: one period near the up-switch current after the release, for its charge per event
# and break delay. Range 2: the C2 ramp at 0.15 uA before the first event, since range-2 events
# after a release cost most of the CPU time. After the release the sensor gives back the charge
# of the reset and the ramp runs up to 16% fast, settling by half every 2 us (0.5 uA at tt), so
# the window starts 25 us after the release. It ends at 37 us, clear of the first event (near
# 67 us, and 53 us with a mirror ratio of 8)
SCHEDULE = [
    Segment("q1", 80e-9, 1, 3.2e-6, "charge"),
    Segment("ramp2", 0.15e-6, 2, 37e-6, "ramp", settle=25e-6),
]


def main():
    corner = spice.environment("SIGNOFF_CORNER")
    blocks, cpu_blocks = extract.run_blocks()
    data, cpu_segments = extract.run_segments("segments", SCHEDULE)
    params = extract.gain_parameters(blocks, data, SCHEDULE[0], SCHEDULE[1], corner)
    params.save(os.path.join(spice.environment("SIGNOFF_DIR"), "params.json"))

    up, down = hysteresis.thresholds(params)
    narrow, wide = hysteresis.hysteresis_pct(up, down)
    inside = hysteresis.changes_inside(params, up, down)

    figures = [
        ("up_na_low", min(up) * 1e9),
        ("up_na_high", max(up) * 1e9),
        ("down_na_low", min(down) * 1e9),
        ("down_na_high", max(down) * 1e9),
        ("c1_ff", params.c1 * 1e15),
        ("qinj1_fc", params.qinj1 * 1e15),
        ("c2_ramp_pf", params.c2 * 1e12),
        ("tbreak_ns", params.tbreak * 1e9),
        ("k_64n", converter.mirror_ratio(params, 64e-9)),
        ("k_80n", converter.mirror_ratio(params, 80e-9)),
        ("cpu_blocks_s", cpu_blocks),
        ("cpu_segments_s", cpu_segments),
        ("hyst_pct", narrow),
        ("hyst_pct", wide),
        ("changes_inside", inside),
    ]
    extract.evmeas.report_all(figures)


if __name__ == "__main__":
    try:
        main()
    except (extract.ExtractionError, spice.SimulationError, extract.evmeas.MeasureError,
            RuntimeError, ValueError) as error:
        print(f"hyst bench failed: {error}", file=sys.stderr)
        sys.exit(1)
