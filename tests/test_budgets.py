"""Checks of the offset budget and the noise split on small cases of known answer."""

import math
from pathlib import Path

import pytest

from frostdrive.model import noise, offset
from frostdrive.model.noise import NoiseError
from frostdrive.model.offset import Device, Mismatch, OffsetError

CASES = Path(__file__).resolve().parent / "cases" / "budgets"
CONSTANTS = CASES / "mismatch.lib"
INSTANCES = CASES / "mod_mismatch.lib"
OPERATING_POINT = CASES / "op_run.log"
NOISE = CASES / "noise_run.log"


def write_changed(source, destination, old, new, count=None):
    text = source.read_text()
    assert old in text
    if count is not None:
        assert text.count(old) == count
    destination.write_text(text.replace(old, new))
    return destination


# Offset referral on hand numbers

HAND_KIT = {"pmos": Mismatch(0.005, 0.005, 3e-9, 3e-9), "nmos": Mismatch(0.010, 0.010, 3e-9, 3e-9)}


def hand_device(name, kind, gm, current, gds, length_sensitivity):
    # 25 / 1 um, so sqrt(W L) = 5 and the width sensitivity is 1/W
    return Device(name, kind, 25e-6, 1e-6, 1, gm, current, gds, 4e4, length_sensitivity)


def hand_devices():
    return {
        "M1": hand_device("M1", "pmos", 100e-6, 10e-6, 0.5e-6, -2e6),
        "M2": hand_device("M2", "pmos", 100e-6, 10e-6, 0.5e-6, -2e6),
        "M3": hand_device("M3", "nmos", 50e-6, 10e-6, 0.5e-6, -1e6),
        "M4": hand_device("M4", "nmos", 50e-6, 10e-6, 0.5e-6, -1e6),
        "M5": hand_device("M5", "nmos", 200e-6, 20e-6, 1e-6, -1e6),
        "M6": hand_device("M6", "pmos", 100e-6, 20e-6, 1e-6, -2e6),
    }


def test_referrals_of_hand_case():
    factors = offset.referrals(hand_devices())
    # gm1 = 100 uA/V and A1 = 100 uA/V / (0.5 + 0.5) uA/V = 100
    assert factors["M1"] == pytest.approx(1.0)
    assert factors["M2"] == pytest.approx(1.0)
    assert factors["M3"] == pytest.approx(0.5)
    assert factors["M4"] == pytest.approx(0.5)
    assert factors["M5"] == pytest.approx(0.01)
    assert factors["M6"] == pytest.approx(0.005)


def test_gate_terms_of_hand_case():
    terms = offset.gate_terms(hand_devices()["M3"], HAND_KIT)
    # 10 mV / 5, then 1% / 5, 3 nm / 25 um and 3 nm x 1e6 /m, each times ID/gm = 0.2 V
    assert terms["threshold"] == pytest.approx(2e-3)
    assert terms["mobility"] == pytest.approx(0.002 * 0.2)
    assert terms["width"] == pytest.approx(1.2e-4 * 0.2)
    assert terms["length"] == pytest.approx(3e-3 * 0.2)


def test_budget_of_hand_case():
    contributions = {each.device.name: each
                     for each in offset.budget(hand_devices(), HAND_KIT)}
    pair = 1e-6 + 1e-8 + 1.44e-10 + 3.6e-7
    mirror = (4e-6 + 1.6e-7 + 5.76e-10 + 3.6e-7) * 0.5 ** 2
    second = (4e-6 + 4e-8 + 1.44e-10 + 9e-8) * 0.01 ** 2
    load = (1e-6 + 4e-8 + 5.76e-10 + 1.44e-6) * 0.005 ** 2
    assert contributions["M1"].input_sigma == pytest.approx(math.sqrt(pair), rel=1e-9)
    assert contributions["M4"].input_sigma == pytest.approx(math.sqrt(mirror), rel=1e-9)
    assert contributions["M5"].input_sigma == pytest.approx(math.sqrt(second), rel=1e-9)
    assert contributions["M6"].input_sigma == pytest.approx(math.sqrt(load), rel=1e-9)
    total = offset.total_sigma(contributions.values())
    assert total == pytest.approx(math.sqrt(2 * pair + 2 * mirror + second + load), rel=1e-9)
    assert total == pytest.approx(2.23631e-3, rel=1e-5)


# Kit constants

def test_reader_of_mismatch_case():
    mismatch = offset.read_mismatch(CONSTANTS, INSTANCES)
    assert mismatch["nmos"] == Mismatch(0.010, 0.010, 3e-9, 3e-9)
    assert mismatch["pmos"] == Mismatch(0.005, 0.005, 3e-9, 6e-9)
    assert mismatch["pmos"].threshold_sigma(60e-6, 0.7e-6) == pytest.approx(0.005 / math.sqrt(42))


def test_sigma_argument_divides_the_spread(tmp_path):
    old = "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))"
    new = "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 2))"
    instances = write_changed(INSTANCES, tmp_path / "mod.lib", old, new, count=2)
    mismatch = offset.read_mismatch(CONSTANTS, instances)
    assert mismatch["pmos"].threshold == pytest.approx(0.0025)
    assert mismatch["nmos"].threshold == pytest.approx(0.010)


def test_missing_constant_fails(tmp_path):
    constants = write_changed(CONSTANTS, tmp_path / "mismatch.lib",
                              ".param sg13g2_hv_pmos_dl_mm      = 6e-9\n", "")
    with pytest.raises(OffsetError, match="sg13g2_hv_pmos_dl_mm"):
        offset.read_mismatch(constants, INSTANCES)


def test_undrawn_parameter_fails(tmp_path):
    text = INSTANCES.read_text()
    kept = [line for line in text.splitlines()
            if "factuo='agauss(1, sg13g2_hv_nmos" not in line]
    instances = tmp_path / "mod.lib"
    instances.write_text("\n".join(kept) + "\n")
    with pytest.raises(OffsetError, match="sg13_hv_nmos factuo is not drawn"):
        offset.read_mismatch(CONSTANTS, instances)


def test_branches_that_disagree_fail(tmp_path):
    text = INSTANCES.read_text()
    old = "l='agauss(l, sg13g2_hv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'"
    instances = tmp_path / "mod.lib"
    instances.write_text(text.replace(old, "l='agauss(l, sg13g2_hv_nmos_dw_mm, "
                                           "(mm_ok != 1 ? 0 : 1))'", 1))
    with pytest.raises(OffsetError, match="2 different ways"):
        offset.read_mismatch(CONSTANTS, instances)


def test_unscaled_threshold_fails(tmp_path):
    instances = write_changed(INSTANCES, tmp_path / "mod.lib",
                              "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                              "sg13g2_hv_pmos_delvto_mm")
    with pytest.raises(OffsetError, match="sqrt"):
        offset.read_mismatch(CONSTANTS, instances)


# Operating point

def test_operating_point_case():
    systematic, devices, _ = offset.read_operating_point(OPERATING_POINT.read_text())
    assert systematic == pytest.approx(0.14986e-3, rel=1e-4)
    assert devices["M1"].gm == pytest.approx(164.47e-6, rel=1e-4)
    assert devices["M1"].kind == "pmos" and devices["M3"].kind == "nmos"
    assert (devices["M1"].w, devices["M1"].l, devices["M1"].ng) == (60e-6, 0.7e-6, 6)

    # M2 and M4 take the sensitivities of their partners' copies
    assert devices["M2"].length_sensitivity == devices["M1"].length_sensitivity
    assert devices["M4"].width_sensitivity == devices["M3"].width_sensitivity
    assert devices["M1"].length_sensitivity < 0 < devices["M1"].width_sensitivity
    assert devices["M1"].width_sensitivity == pytest.approx(1 / 60e-6, rel=0.05)


def test_truncated_operating_point_fails(tmp_path):
    lines = OPERATING_POINT.read_text().splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("m6_copy_id"))
    with pytest.raises(OffsetError, match="m6_copy_id"):
        offset.read_operating_point("\n".join(lines[:cut]))


def test_copy_off_bias_fails():
    text = OPERATING_POINT.read_text()
    line = next(line for line in text.splitlines() if line.startswith("m3_copy_id"))
    with pytest.raises(OffsetError, match="the copy for M3 carries"):
        offset.read_operating_point(text.replace(line, "m3_copy_id = 1.2000000000e-05"))


# Samples of the offset bench

def write_samples(folder, values):
    for number, value in enumerate(values, 1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\nvos_mv = {value:.10e}\n")


def test_samples_read_in_volts(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    samples = offset.read_samples(tmp_path, 3)
    assert samples.values == pytest.approx([1e-3, 2e-3, 3e-3])


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(OffsetError, match="3 sample runs, 4 were expected"):
        offset.read_samples(tmp_path, 4)


def test_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("vos_mv = \n")
    with pytest.raises(OffsetError, match="prints no vos_mv"):
        offset.read_samples(tmp_path, 2)


# Noise split

@pytest.mark.parametrize("vector, device", [
    ("n.xdut.xinput.xm1.nsg13_hv_pmos", "M1"),
    ("n.xdut.xbias.xmb3.nsg13_hv_pmos", "MB3"),
    ("n.xdut.xcomp.xrc.nr1", "RC"),
    ("r.xdut.xcomp.xcc1.r1", "CC1"),
    ("rin", "RIN"),
])
def test_device_names(vector, device):
    assert noise.device_of(vector) == device


def test_split_of_noise_case():
    result = noise.split(NOISE.read_text())
    shares = {share.device: share for share in result.shares}
    assert result.gain == 0.5
    assert result.frequency == 1e5
    assert set(shares) == {"MB1", "RC", "M1", "M3", "CC1", "RIN"}

    # output noise over a gain of 0.5; CC1 holds two generators, 0.3 and 0.4 nV
    assert shares["M1"].input == pytest.approx(12e-9)
    assert shares["M3"].input == pytest.approx(16e-9)
    assert shares["CC1"].input == pytest.approx(1e-9)
    assert shares["RIN"].input == pytest.approx(4e-9)
    assert shares["MB1"].input == 0
    assert shares["M3"].share == pytest.approx(100 * 256 / 421)
    assert sum(share.share for share in result.shares) == pytest.approx(100)
    assert result.root_sum == pytest.approx(result.total)
    assert [share.device for share in result.shares][:2] == ["M3", "M1"]


def test_noise_sum_off_by_more_than_one_percent_fails(tmp_path):
    text = NOISE.read_text().replace("xm3.nsg13_hv_nmos = 8.0000000000e-09",
                                     "xm3.nsg13_hv_nmos = 8.3000000000e-09")
    with pytest.raises(NoiseError, match="add up to"):
        noise.split(text)


@pytest.mark.parametrize("old, new, message", [
    ("noise table ends\n", "", "one noise table"),
    ("onoise_rin = 2.0000000000e-09", "onoise_rin = 2.00000-09", "unparsed line"),
    ("onoise_rin = 2.0000000000e-09", "onoise_rin = nan", "unparsed line"),
    ("inoise_spectrum = 2.0518284528e-08\n", "", "inoise_spectrum"),
    ("gain_100k = 5.0000000000e-01", "gain_100k = 4.0000000000e-01", "ac gain"),
    ("Using SPARSE 1.3", "Using KLU", "sparse solver"),
    ("xrc.nr1 = 1.0000000000e-09", "xrc.nr1 = 0.0000000000e+00", "RC makes no noise"),
])
def test_garbled_noise_log_fails(old, new, message):
    text = NOISE.read_text()
    assert old in text
    with pytest.raises(NoiseError, match=message):
        noise.split(text.replace(old, new))


def test_noise_log_cut_inside_the_table_fails():
    lines = NOISE.read_text().splitlines()
    cut = next(index for index, line in enumerate(lines) if line.startswith("onoise_rin ="))
    with pytest.raises(NoiseError, match="one noise table"):
        noise.split("\n".join(lines[:cut]))
