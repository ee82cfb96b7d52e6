"""Decay of a seeded common-mode disturbance at the drains of a push-pull stage."""

import numpy as np

from measure.power import _signal, tone_amplitude


def disturbance_decay(t, common, f0, steady_end, seed_start, delay, periods):
    """How far a disturbance of the common-mode fundamental has decayed after delay.

    The steady fundamental is taken over the periods that end at steady_end, before the
    disturbance, and subtracted as a phasor from the fundamental over the periods from
    seed_start (just after the disturbance) and from seed_start + delay. Returns the ratio of
    the later remainder to the earlier one, and the earlier one in the record's unit.
    """
    if not delay > 0:
        raise ValueError(f"delay must be positive, got {delay}")
    if seed_start < steady_end:
        raise ValueError(f"the seed window at {seed_start:.4g} s starts before the steady window "
                         f"ends at {steady_end:.4g} s")
    common = _signal(t, common)
    steady = tone_amplitude(t, common, f0, periods, start=steady_end - periods / f0)
    early = tone_amplitude(t, common, f0, periods, start=seed_start)
    late = tone_amplitude(t, common, f0, periods, start=seed_start + delay)

    seed = abs(early - steady)
    # resampling leaves about 1e-7 of the record where there is no disturbance
    if seed <= 1e-6 * float(np.max(np.abs(common))):
        raise ValueError("the disturbance left no common-mode fundamental")
    return abs(late - steady) / seed, seed


def common_mode_pct(t, positive, negative, f0, periods, start):
    """Common-mode fundamental of a pair of drains against their differential one, in %."""
    positive, negative = _signal(t, positive), _signal(t, negative)
    wanted = tone_amplitude(t, positive - negative, f0, periods, start=start)
    if abs(wanted) == 0:
        raise ValueError("the pair has no differential fundamental")
    common = tone_amplitude(t, (positive + negative) / 2, f0, periods, start=start)
    return 100.0 * abs(common) / abs(wanted)
