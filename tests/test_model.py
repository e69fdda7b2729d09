import numpy as np
import pytest

from lasmir import inband, model
from lasmir.measure import MeasureError

IDEAL = dict(tap_ps=100.0, unit1_mv=20.0, gain_error=0.0, offset_c=0.4, vt_mv=50.0, leak1=0.0, range1_mv=600.0,
             noise1_mv=0.0, offset_follower_mv=0.0, ratio_cs_cf=0.5, unit2_mv=20.0, constant2_mv=0.0,
             range2_mv=600.0, ktc_mv=0.0)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def run(vvp, folder, interval, cycles=400, amplitude=0.0, **changes):
    record = folder / "record.txt"
    return model.finish(model.start(vvp, dict(IDEAL, **changes), record, interval, cycles, amplitude), record, cycles)


# BLOCK FIGURES
def test_figures_reads_names_and_skips_other_lines():
    log = "unit_mv = 19.25\nt8_cross            =  9.17e-10\nNote: x = y\nerror_pct = -1.5e+00\n"
    assert model.figures(log) == {"unit_mv": 19.25, "t8_cross": 9.17e-10, "error_pct": -1.5}


def block_results(**stage2):
    return {
        "stage1": {"tap_ps": 100.0, "unit_mv": 20.0, "error_pct": 1.0, "offset_c_units": 0.3},
        "aperture": {"aperture_taps": 0.1},
        "leak": {"leak_pct": -0.5},
        "stage2": dict({"unit_mv": 15.0, "tap_ps": 50.0, "xfer_ratio": 0.55, "constant_mv": -4.0}, **stage2),
        "pump_noise": {"up_ua": -60.0, "up_noise_pa": 3.0, "dn_noise_pa": 4.0},
        "sample_noise": {"vt_mv": 46.0, "follower_offset_mv": -1.5, "sampled_noise_uv": 280.0},
    }


def test_parameters_scale_and_signs():
    parameters = model.parameters(block_results(), 1.8)
    # stage 2's bench tap is half the line's, so its unit doubles
    assert parameters["unit2_mv"] == pytest.approx(30.0)
    assert parameters["leak1"] == pytest.approx(0.005)
    assert parameters["aperture_ps"] == pytest.approx(10.0)
    assert parameters["gain_error"] == pytest.approx(0.01)
    assert parameters["ktc_mv"] == pytest.approx(0.28)
    assert parameters["range1_mv"] == pytest.approx(600.0)
    # 25e-24 A^2/Hz over half of 1.18 tap, against 60 uA for one tap
    charge = np.sqrt(25e-24 / 2 * 1.18 * 100e-12)
    assert parameters["noise1_mv"] == pytest.approx(20.0 * charge / (60e-6 * 100e-12))


def test_parameters_refuse_missing_and_implausible_figures():
    results = block_results()
    del results["stage2"]["xfer_ratio"]
    with pytest.raises(MeasureError):
        model.parameters(results, 1.8)
    results = block_results()
    results["stage1"]["tap_ps"] = 1e-10
    with pytest.raises(MeasureError):
        model.parameters(results, 1.8)


def test_record_must_be_whole(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# header\n0 8.0 3 1 8 1 0 1.0 2.0\n")
    assert model.read_record(path, 1)["code"][0] == 3
    with pytest.raises(MeasureError):
        model.read_record(path, 2)
    path.write_text("0 8.0 x 1 8 1 0 1.0 2.0\n")
    with pytest.raises(MeasureError):
        model.read_record(path, 1)


# MODEL
def test_mean_code_follows_interval_and_offset(vvp, tmp_path):
    for interval in (3.3, 8.48, 12.9):
        data = run(vvp, tmp_path, interval)
        valid = data["valid"] == 1
        assert valid[-300:].all()
        assert data["code"][valid].mean() == pytest.approx(interval + IDEAL["offset_c"], abs=0.05)


def test_gain_error_moves_the_mean_with_the_residual(vvp, tmp_path):
    low = run(vvp, tmp_path, 8.2, gain_error=0.1)["code"][-300:].mean()
    high = run(vvp, tmp_path, 8.8, gain_error=0.1)["code"][-300:].mean()
    assert high - low == pytest.approx(0.6 * 1.1, abs=0.05)


def test_matched_stages_shape_and_mismatch_leaks(vvp, tmp_path):
    tone = model.TONE_HZ * model.TREF
    cycles = 200 + inband.LENGTH
    ideal = run(vvp, tmp_path, 8.48, cycles, 0.1)
    leaky = run(vvp, tmp_path, 8.48, cycles, 0.1, ratio_cs_cf=1.0)
    ideal_ps = inband.inband_rms(ideal["code"][200:], tone) * IDEAL["tap_ps"]
    leaky_ps = inband.inband_rms(leaky["code"][200:], tone) * IDEAL["tap_ps"]
    assert ideal_ps < 0.05
    assert leaky_ps > 2 * ideal_ps
