import numpy as np
import pytest

import fit
import oscfit
import test_fit


def linear_table(slope=-4e9):
    """Eight straight bands, 0.5 GHz apart at 0.35 V, band 7 fastest."""
    vctrl = np.linspace(0.2, 0.5, 13)
    return {band: [(v, (3.25e9 + 0.5e9 * band + slope * (v - 0.35)) / 1e9) for v in vctrl] for band in range(8)}


def write_csv(path, table):
    lines = ["band,vctrl,f_ghz"]
    for band, points in table.items():
        lines += [f"{band},{v},{f}" for v, f in points]
    path.write_text("\n".join(lines) + "\n")


def test_frequency_and_signed_gain():
    fit = oscfit.OscFit(linear_table())
    assert fit.frequency(3, 0.35) == pytest.approx(4.75e9)
    assert fit.gain(3, 0.30) == pytest.approx(-4e9, rel=1e-6)
    assert fit.gain(3, 0.30) < 0


def test_lock_point_prefers_band_centred_in_window():
    fit = oscfit.OscFit(linear_table())
    band, vctrl = fit.lock_point(5.0e9)
    # band 3 reaches 5.0 GHz at 0.2875 V, band 4 at 0.4125 V: equal distance, first found wins
    assert band in (3, 4)
    assert fit.frequency(band, vctrl) == pytest.approx(5.0e9, rel=1e-4)
    band, vctrl = fit.lock_point(5.1e9)
    assert band == 4 and vctrl == pytest.approx(0.3875, abs=1e-3)
    band, vctrl = fit.lock_point(4.9e9)
    assert band == 3 and vctrl == pytest.approx(0.3125, abs=1e-3)


def test_unreachable_target_fails():
    fit = oscfit.OscFit(linear_table())
    with pytest.raises(oscfit.FitError):
        fit.lock_point(9e9)


def test_csv_and_fit_file_agree(tmp_path):
    path = tmp_path / "tuning.csv"
    write_csv(path, linear_table())
    from_csv = oscfit.OscFit(oscfit.read_table(path))
    grid = [0.0, 0.05, 0.1, 0.15] + [0.2 + 0.0125 * k for k in range(25)] + [0.55, 0.6, 0.65, 0.7]
    data = test_fit.synthetic_fit()
    data["bands"] = {str(band): [[v, from_csv.frequency(band, v) / 1e9] for v in grid] for band in range(8)}
    (tmp_path / "tt.json").write_text(fit.dump(data))
    again = oscfit.load("tt", tmp_path)
    assert again.frequency(5, 0.41) == pytest.approx(from_csv.frequency(5, 0.41))


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    table = linear_table()
    del table[6]
    write_csv(path, table)
    with pytest.raises(oscfit.FitError):
        oscfit.read_table(path)
    path.write_text("band,vctrl,f_ghz\n0,0.2,abc\n")
    with pytest.raises(oscfit.FitError):
        oscfit.read_table(path)
    path.write_text("band,volts\n0,0.2\n")
    with pytest.raises(oscfit.FitError):
        oscfit.read_table(path)
    with pytest.raises(oscfit.FitError):
        oscfit.load("nocorner", tmp_path)
