"""Range hysteresis and steady range of the model with the controller's rules, gains from this corner's own runs."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import converter, extract, hysteresis, spice  # noqa: E402
from model.extract import Segment  # noqa: E402

# one period in each range, after a reset release, for the charge per event and the break
# delay: near the up-switch current in range 1, and at 1 uA in range 2 from the first event
# at least 5 us after the release, when the regulated common gate has settled (at ss_cold the
# first range-2 event came 15.8 us after the release, the second 26.8 us). A C2 ramp at
# 0.15 uA before the first event would save two events, but at ss_cold the cg had not woken
# 12 us after the release and the ramp still read C2 32% high at 37 us
SCHEDULE = [
    Segment("q1", 80e-9, 1, 3.8e-6, "charge"),
    Segment("q2", 1e-6, 2, 31e-6, "charge", settle=5e-6),
]


def main():
    corner = spice.environment("SIGNOFF_CORNER")
    blocks, cpu_blocks = extract.run_blocks()
    data, cpu_segments = extract.run_segments("segments", SCHEDULE)
    params = extract.parameters(blocks, data, SCHEDULE[0], SCHEDULE[1], corner,
                                "block runs and converter segments of the hyst bench")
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
        ("c2_pf", params.c2 * 1e12),
        ("qinj2_fc", params.qinj2 * 1e15),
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
