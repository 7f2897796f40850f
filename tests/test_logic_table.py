import json
import os
import stat
import sys
import time
from pathlib import Path

import pytest

import logic
import loop
from rnm import run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
N = 20
TARGET = 512 * N


def straight_counts(crossings, gains):
    """counts[band][tap] for bands that fall by gains[band] counts a tap and cross the N = 20 target at
    tap crossings[band]; a band given None never comes near it."""
    counts = []
    for band in range(8):
        if crossings.get(band) is None:
            counts.append([20000 - 10 * tap for tap in range(13)])
        else:
            counts.append([round(TARGET + gains[band] * (crossings[band] - tap)) for tap in range(13)])
    return counts


def test_bracket_at_the_predicted_tap():
    counts = straight_counts({4: 6.3}, {4: 400})
    band, tap, codes, _ = logic.table_from_counts(counts, N)
    assert (band, tap) == (4, 6)
    assert codes[4] == loop.code_for_counts(400, N)


def test_lock_tap_is_the_nearer_bracketing_tap():
    assert logic.table_from_counts(straight_counts({4: 6.7}, {4: 400}), N)[1] == 7
    assert logic.table_from_counts(straight_counts({4: 6.2}, {4: 400}), N)[1] == 6


def test_code_follows_the_gain_both_ways():
    low = logic.table_from_counts(straight_counts({4: 6.3}, {4: 200}), N)[2][4]
    high = logic.table_from_counts(straight_counts({4: 6.3}, {4: 800}), N)[2][4]
    assert low > high
    assert (low, high) == (loop.code_for_counts(200, N), loop.code_for_counts(800, N))


def bent_band(predicted_tap, true_tap):
    """Band 6 whose chord between taps 3 and 9 predicts one tap while the curve crosses at another."""
    counts = straight_counts({6: true_tap}, {6: 300})
    chord_gain = 300
    low = TARGET + chord_gain * (predicted_tap - 3)
    counts[6][3], counts[6][9] = round(low), round(low - 6 * chord_gain)
    return counts


def test_both_counts_fast_steps_up_to_the_crossing():
    # the ss_hot case: predicted 4.95, crossing 5.06, so taps 4 and 5 both count fast
    band, tap, _, _ = logic.table_from_counts(bent_band(4.95, 5.06), N)
    assert (band, tap) == (6, 5)


def test_both_counts_slow_steps_down():
    band, tap, _, _ = logic.table_from_counts(bent_band(7.2, 4.4), N)
    assert (band, tap) == (6, 4)


def test_window_end_gives_way_to_the_next_band():
    # band 6's chord predicts tap 11, but its curve flattens and still counts fast at tap 12, so the
    # steps end at the window's top and band 2, further from mid at tap 0.6, holds the N
    counts = straight_counts({2: 0.6}, {2: 300})
    counts[6] = [TARGET + 300 * (11 - tap) for tap in range(10)] + [TARGET + 500, TARGET + 450, TARGET + 400]
    band, tap, codes, reach = logic.table_from_counts(counts, N)
    assert (band, tap) == (2, 1)
    assert set(codes) == {2, 6}
    # band 6 predicts tap 11, above the high search tap, so it was never a correction's choice
    assert reach == {2}


def test_no_gain_gives_way_to_the_next_band():
    counts = straight_counts({3: 6.2, 5: 8.4}, {3: 300, 5: 300})
    counts[3][6] = counts[3][7]
    band, _, _, reach = logic.table_from_counts(counts, N)
    assert band == 5
    # band 3 failed its gain check, so a band correction must not take it
    assert reach == {5}


@pytest.mark.parametrize("first, second, chosen", [(3, 5, 3), (5, 3, 5)])
def test_band_nearest_mid_in_both_orders(first, second, chosen):
    # the band crossing at 6.4 beats the one at 7.6 whichever band number each has
    counts = straight_counts({first: 6.4, second: 7.6}, {first: 300, second: 300})
    assert logic.table_from_counts(counts, N)[0] == chosen


def test_no_band_fails_the_entry():
    band, tap, codes, reach = logic.table_from_counts(straight_counts({}, {}), N)
    assert band is None and tap is None and codes == {} and reach == set()


def test_expected_table_of_the_known_gain_fit():
    table = logic.expected_table(CASES / "logic_known_gain.json")
    assert [min(table[n]["bands"]) for n in range(16, 25)] == [0, 1, 2, 3, 4, 5, 6, 7, 7]
    digits = logic.expected_codes(CASES / "logic_known_gain.json")
    for n in range(16, 25):
        entry = table[n]
        assert entry["good"] and not entry["fail"]
        band = min(entry["bands"])
        assert entry["codes"][band] == {int(digits[n - 16])}


def test_expected_table_of_the_committed_fits_keeps_the_review_cases():
    ss_hot = logic.expected_table(ROOT / "model" / "params" / "ss_hot.json")
    assert ss_hot[20]["good"] and not ss_hot[20]["fail"] and ss_hot[20]["bands"] == {6} and ss_hot[20]["taps"] == {5}
    ff_hot = logic.expected_table(ROOT / "model" / "params" / "ff_hot.json")
    assert ff_hot[21]["good"] and not ff_hot[21]["fail"] and ff_hot[21]["bands"] == {2} and ff_hot[21]["taps"] == {7}


def test_short_fit_fails_the_unreachable_entries():
    table = logic.expected_table(CASES / "rnm_synthetic_short.json")
    assert table[23]["fail"] and not table[23]["good"]
    assert table[24]["fail"] and not table[24]["good"]
    assert table[16]["good"]


def test_table_text_rows():
    table = {n: {"good": True, "fail": n == 24, "bands": {n - 16 if n < 24 else 7}, "reach": {1, 2}, "taps": {6},
                 "codes": {b: ({3} if b == 2 else set()) for b in range(8)}} for n in range(16, 25)}
    rows = logic.table_text(table).splitlines()
    assert len(rows) == 9
    assert rows[0].split() == ["16", "1", "1", "6", "0", "0", "8", "0", "0", "0", "0", "0"]
    assert rows[-1].split()[:4] == ["24", "3", "80", "6"]


def test_expected_table_of_a_missing_or_garbled_fit_fails(tmp_path):
    with pytest.raises(logic.fittext.FitError):
        logic.expected_table(tmp_path / "none.json")
    data = json.loads((CASES / "logic_known_gain.json").read_text())
    data["bands"]["3"] = data["bands"]["3"][:2]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(logic.fittext.FitError):
        logic.expected_table(path)


# early end of the scenarios after a failure

LOG = "case {name}: {verdict}  x\nfailures = {failures}\ncases = 1\n"


def script(folder, name, text, delay):
    path = folder / name
    path.write_text(f"#!/bin/sh\nsleep {delay}\ncat <<'END'\n{text}END\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_first_failure_ends_the_other_scenarios(tmp_path):
    failing = script(tmp_path, "failing", LOG.format(name="a", verdict="MISS", failures=1), 0.2)
    slow = script(tmp_path, "slow", LOG.format(name="b", verdict="pass", failures=0), 30)
    never = script(tmp_path, "never", LOG.format(name="c", verdict="pass", failures=0), 0)
    jobs = [(image, "s", "fit.txt", tmp_path, image.name, {}) for image in (failing, slow, never)]
    started = time.time()
    results = run.run_all(jobs, parallel=2, stop_at_failure=True)
    assert time.time() - started < 10
    assert results[0]["failures"] == 1
    assert results[1] is None and results[2] is None


def test_without_a_failure_every_scenario_runs(tmp_path):
    images = [script(tmp_path, f"ok{k}", LOG.format(name=f"c{k}", verdict="pass", failures=0), 0) for k in range(3)]
    jobs = [(image, "s", "fit.txt", tmp_path, image.name, {}) for image in images]
    results = run.run_all(jobs, parallel=2, stop_at_failure=True)
    assert [r["cases"] for r in results] == [1, 1, 1]


def test_a_scenario_that_crashes_fails_the_run(tmp_path):
    crash = tmp_path / "crash"
    crash.write_text("#!/bin/sh\necho 'failures = 0'\nexit 3\n")
    crash.chmod(crash.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(run.RunError, match="exit 3"):
        run.run_all([(crash, "s", "fit.txt", tmp_path, "crash", {})], parallel=1, stop_at_failure=True)


def test_reversed_band_gives_n20_to_another_band():
    table = logic.expected_table(CASES / "logic_reversed_band.json")
    assert table[20]["good"] and not table[20]["fail"]
    assert 4 not in table[20]["bands"]
    # band 4 keeps a chord code but failed its gain check, so only bands 2 and 3 serve a correction
    assert table[20]["bands"] == {3} and table[20]["reach"] == {2, 3} and table[20]["codes"][4]
    plain = logic.expected_table(CASES / "rnm_synthetic_tt.json")
    assert plain[20]["bands"] == {4}


def test_reach_drops_only_the_band_that_fails_its_gain():
    counts = straight_counts({3: 6.2, 5: 8.4}, {3: 300, 5: 300})
    counts[3][6] = counts[3][7]
    assert logic.table_from_counts(counts, N)[3] == {5}
    counts[3][6] = counts[3][7] + 300
    assert logic.table_from_counts(counts, N)[3] == {3, 5}


def test_only_the_two_nearest_bands_are_tried():
    counts = straight_counts({3: 6.2, 5: 7.0, 1: 2.0}, {3: 300, 5: 300, 1: 300})
    counts[3][7] = counts[3][6]
    counts[5][8] = counts[5][7]
    assert logic.table_from_counts(counts, N)[0] is None
    counts[5][8] = counts[5][7] - 300
    assert logic.table_from_counts(counts, N)[0] == 5
