# ----------------------------------------------------------------------------
# test_offsets.py
# Known-answer tests of the offset spread
# ----------------------------------------------------------------------------

import math

import pytest

from ataxic_dither import offsets
from ataxic_dither.offsets import OffsetError

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
up_level            =  1.261000e-01
threshold_up_mv = 126.1
threshold_dn_mv = -121.5
meas tran iavdd avg = -2.1e-05 from= 3e-07 to= 1.1e-06
threshold_up_mv = 127.4
"""


def write_run(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


# ---------------------------------------------------------------- reading

def test_figures_of_a_log_take_the_last_value():
    figures = offsets.printed_figures(LOG)
    assert figures["threshold_up_mv"] == pytest.approx(127.4)
    assert figures["threshold_dn_mv"] == pytest.approx(-121.5)
    assert figures["up_level"] == pytest.approx(0.1261)
    assert "TEMP" not in figures and "iavdd" not in figures


def test_garbled_value_fails():
    with pytest.raises(OffsetError):
        offsets.printed_figures("residue_offset_mv = 1.2.3\n")


def test_samples_in_folder_order(tmp_path):
    write_run(tmp_path, "residue_offset", "typical_sample_2", "residue_offset_mv = -3\n")
    write_run(tmp_path, "residue_offset", "typical_sample_1", "residue_offset_mv = 5\n")
    samples = offsets.sample_figures(tmp_path, "residue_offset")
    assert [sample["residue_offset_mv"] for sample in samples] == [5, -3]


def test_missing_runs_fail(tmp_path):
    with pytest.raises(OffsetError):
        offsets.sample_figures(tmp_path, "residue_offset")


def test_missing_figure_fails():
    with pytest.raises(OffsetError):
        offsets.figure_values([{"a": 1.0}, {"b": 2.0}], "a")


def test_nominal_is_subtracted_not_added():
    samples = [{"threshold_up_mv": 130.0}, {"threshold_up_mv": 120.0}]
    assert offsets.figure_values(samples, "threshold_up_mv", 125) == [5.0, -5.0]


# ---------------------------------------------------------------- statistics

def test_spread_known_answer():
    result = offsets.spread([1.0, 3.0, 5.0, 7.0])
    assert result["mean"] == pytest.approx(4.0)
    assert result["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert result["3sigma"] == pytest.approx(3 * math.sqrt(20 / 3))
    assert result["worst"] == pytest.approx(4.0 + 3 * math.sqrt(20 / 3))


@pytest.mark.parametrize("values, worst", [
    ([2.0, 4.0], 3.0 + 3 * math.sqrt(2)),
    ([-2.0, -4.0], 3.0 + 3 * math.sqrt(2)),
    ([-4.0, -2.0], 3.0 + 3 * math.sqrt(2)),
    ([4.0, 2.0], 3.0 + 3 * math.sqrt(2)),
])
def test_worst_side_in_both_orders_and_signs(values, worst):
    assert offsets.spread(values)["worst"] == pytest.approx(worst)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_too_few_or_bad_samples_fail(values):
    with pytest.raises(OffsetError):
        offsets.spread(values)


# ---------------------------------------------------------------- command line

def test_request_with_and_without_nominal():
    assert offsets.parse_request("threshold_dn_mv@-125") == ("threshold_dn_mv", -125.0)
    assert offsets.parse_request("residue_offset_mv") == ("residue_offset_mv", 0.0)
    with pytest.raises(OffsetError):
        offsets.parse_request("threshold_dn_mv@minus")
    with pytest.raises(OffsetError):
        offsets.parse_request("9bad")


def test_command_prints_each_statistic(tmp_path, capsys):
    write_run(tmp_path, "coarse_adc_transfer", "s1", "threshold_up_mv = 127\n")
    write_run(tmp_path, "coarse_adc_transfer", "s2", "threshold_up_mv = 121\n")
    status = offsets.main(["offsets", str(tmp_path), "coarse_adc_transfer", "threshold_up_mv@125"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "samples = 2" in printed
    assert "threshold_up_mv_mean = -1" in printed
    assert f"threshold_up_mv_sigma = {math.sqrt(18):.6g}" in printed


def test_command_fails_on_a_missing_figure(tmp_path):
    write_run(tmp_path, "coarse_adc_transfer", "s1", "threshold_up_mv = 127\n")
    write_run(tmp_path, "coarse_adc_transfer", "s2", "threshold_dn_mv = -121\n")
    assert offsets.main(["offsets", str(tmp_path), "coarse_adc_transfer", "threshold_up_mv"]) == 1
