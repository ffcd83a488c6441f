from pcl.model import START, TARGET

from .common import hertz, phases


# WINDOW COUNTS AGAINST THE RING
# After a cold start, a gain word of 1 holds the integrator at its preset, so the ring stays at
# a fixed offset from N and the windows slide across every alignment of ring and reference
# edges, first long, then short under hold_short. The ring is scaled so that the preset codes
# give exactly that offset.

COUNTED_N16 = (144, 146, 171, 247)             # 9, 9 1/8, 10 11/16, 15 7/16
COUNT_OFFSETS = (0.0, 2.5e-4, -3.5e-4)


def case_counts(fit, tally):
    for n16 in COUNTED_N16:
        target = hertz(n16)
        band = fit.band_for(target)
        code = min(max(round(fit.code_for(band, target)), 6), 57)
        for index, offset in enumerate(COUNT_OFFSETS):
            ring = fit.scaled(target * (1 + offset) / fit.frequency(band, code))
            for seed, start_phase in enumerate(phases(4, 10 * n16 + index)):
                loop = tally.loop(ring, start_phase, f"count N16={n16} offset={offset:+.1e} seed={seed}")
                loop.write(TARGET, n16)
                loop.control(START)
                loop.run(500)
                fixed = loop.last.cycle
                loop.preset(band, code, gain=1)
                loop.run(400)
                loop.preset(band, code, hold_short=True)
                loop.run(340)
                held = loop.records[fixed:]
                short = sum(r.window_done and not r.window_long for r in held)
                long = sum(r.window_done and r.window_long for r in held)
                tally.check(short >= 80 and long >= 20, "window_coverage",
                            f"{loop.name}: {short} short and {long} long windows")
