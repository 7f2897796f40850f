import numpy as np
import pytest

import plateau
from measure import MeasureError


def square(time, edges, width):
    """0/1 wave, high for width after each edge."""
    high = np.zeros_like(time)
    for edge in edges:
        high[(time >= edge) & (time < edge + width)] = 1.0
    return high


def ring(plateaus, freqs, dt=0.5e-12):
    """A ring that runs at freqs[k] on plateau k, its frequency changing at each plateau's begin."""
    stop = plateaus[-1].end + 0.2e-9
    edges = []
    instant = 0.03e-9
    while instant < stop:
        k = max([i for i, p in enumerate(plateaus) if p.begin <= instant] or [0])
        edges.append(instant)
        instant += 1.0 / freqs[k]
    time = np.arange(0.0, stop, dt)
    return time, square(time, edges, 0.3 / max(freqs))


class TestPlan:
    def test_lengths_follow_the_periods(self):
        plan = plateau.plan([0.2, 0.3], [100e-12, 300e-12], 0.5e-9)
        assert plan[0].begin == pytest.approx(0.5e-9)
        assert plan[0].count_from - plan[0].begin == pytest.approx(plateau.EDGE + plateau.SETTLE_CYCLES * 100e-12)
        assert plan[0].end - plan[0].count_from == pytest.approx(plateau.COUNT_CYCLES * 100e-12)
        assert plan[1].begin == pytest.approx(plan[0].end)
        assert plan[1].end - plan[1].count_from == pytest.approx(plateau.COUNT_CYCLES * 300e-12)

    def test_pwl_steps_between_levels(self):
        plan = plateau.plan([0.2, 0.5], [100e-12, 100e-12], 0.5e-9)
        line = plateau.pwl(plan)
        assert line.startswith("vc vctrl 0 pwl(0.000000e+00 0 1.000000e-10 0.2 ")
        values = [float(x) for x in line[line.index("(") + 1:-1].split()]
        times, levels = values[0::2], values[1::2]
        assert np.all(np.diff(times) > 0)
        assert levels[-1] == 0.5 and levels[-2] == 0.5 and levels[-3] == 0.2

    @pytest.mark.parametrize("levels, periods, start", [
        ([0.2, 0.3], [1e-10], 1e-9),
        ([], [], 1e-9),
        ([0.2], [0.0], 1e-9),
        ([0.2], [float("nan")], 1e-9),
        ([0.2], [1e-10], 0.0),
    ])
    def test_rejects_garbled_plans(self, levels, periods, start):
        with pytest.raises(MeasureError):
            plateau.plan(levels, periods, start)

    def test_first_plateau_after_the_ramp(self):
        with pytest.raises(MeasureError):
            plateau.pwl(plateau.plan([0.2], [1e-10], 50e-12))


class TestFrequencies:
    def test_each_plateau_reads_its_own_frequency(self):
        # faster then slower, and the reverse, so a swapped or shifted window shows
        for freqs in ([5e9, 2.5e9, 4e9], [2.5e9, 5e9, 3e9]):
            plan = plateau.plan([0.2, 0.35, 0.5], [1.0 / f for f in freqs], 0.3e-9)
            time, wave = ring(plan, freqs)
            got = plateau.frequencies(time, wave, 0.5, plan)
            assert got == pytest.approx(freqs, rel=2e-3)

    def test_short_plateau_is_reported(self):
        freqs = [5e9, 2.5e9]
        # the second plateau sized for twice the real frequency holds too few cycles
        plan = plateau.plan([0.2, 0.5], [1 / 5e9, 1 / 5e9], 0.3e-9)
        time, wave = ring(plan, freqs)
        with pytest.raises(plateau.ShortPlateau):
            plateau.frequencies(time, wave, 0.5, plan)

    def test_no_wave_fails(self):
        plan = plateau.plan([0.2], [2e-10], 0.3e-9)
        time = np.arange(0, 2e-9, 1e-12)
        with pytest.raises(MeasureError):
            plateau.frequencies(time, np.zeros_like(time), 0.5, plan)


class TestCurve:
    def test_spline_returns_a_smooth_curve(self):
        levels = np.arange(0.2, 0.5001, 0.05)
        truth = lambda v: 9e9 - 12e9 * (v - 0.2) + 8e9 * (v - 0.2) ** 2  # noqa: E731
        grid = np.arange(0.2, 0.5001, 0.0125)
        assert plateau.curve(levels, truth(levels), grid) == pytest.approx(truth(grid), rel=1e-9)
        # order of the plateaus does not matter
        assert plateau.curve(levels[::-1], truth(levels[::-1]), grid) == pytest.approx(truth(grid), rel=1e-9)

    @pytest.mark.parametrize("levels, freqs, grid", [
        ([0.2, 0.3, 0.4], [3, 2, 1], [0.25]),
        ([0.2, 0.3, 0.3, 0.5], [4, 3, 2, 1], [0.25]),
        ([0.2, 0.3, 0.4, 0.5], [4, 3, np.nan, 1], [0.25]),
        ([0.2, 0.3, 0.4, 0.5], [4, 3, 2, 1], [0.55]),
    ])
    def test_rejects_garbled_input(self, levels, freqs, grid):
        with pytest.raises(MeasureError):
            plateau.curve(levels, freqs, grid)


def test_next_band_periods_are_longer():
    periods = plateau.periods_below([5e9, 4e9])
    assert periods == pytest.approx([plateau.BAND_STEP_BOUND / 5e9, plateau.BAND_STEP_BOUND / 4e9])
    with pytest.raises(MeasureError):
        plateau.periods_below([5e9, 0.0])


def test_osc_sizes_each_band_from_the_band_above(monkeypatch):
    import osc

    seen = {}

    def fake(ctx, band, periods, max_step):
        seen[band] = np.array(periods)
        return np.full(osc.LEVELS.size, 1e9 * (2.0 + band))

    monkeypatch.setattr(osc, "measure_band", fake)
    result = osc.sweep_bands({})
    assert sorted(result) == list(range(8))
    assert seen[7] == pytest.approx(np.full(osc.LEVELS.size, 1e-9 / osc.FIRST_BAND_GHZ))
    for band in range(7):
        assert seen[band] == pytest.approx(plateau.BAND_STEP_BOUND / (1e9 * (3.0 + band)))


def test_fit_sizes_each_band_from_the_band_above(monkeypatch):
    import fit_blocks

    class Context:
        vdd = 0.7

    seen = {}
    levels = fit_blocks.plateau_levels(0.7)

    def fake(context, band, periods):
        seen[band] = np.array(periods)
        return levels, 1e9 * (2.0 + band) * (1.5 - levels)

    monkeypatch.setattr(fit_blocks, "band_plateaus", fake)
    curves = fit_blocks.measure_bands(Context())
    assert sorted(curves) == list(range(8))
    for band in range(7):
        assert seen[band] == pytest.approx(plateau.BAND_STEP_BOUND / (1e9 * (3.0 + band) * (1.5 - levels)))
    # a single band sized from a nearby curve
    near = [[v, 4.0] for v in (0.0, 0.7)]
    fit_blocks.measure_band(Context(), 3, near=near)
    assert seen[3] == pytest.approx(np.full(levels.size, fit_blocks.NEAR_RATIO / 4e9))
