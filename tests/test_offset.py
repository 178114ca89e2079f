# ==========================================================================
# test_offset.py   offset Monte Carlo summary
# ==========================================================================

import pytest

from ligduo import offset


def _logs(tmp_path, values):
    for index, value in enumerate(values, start=1):
        folder = tmp_path / "spec" / "trim_range" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"range_mv = 14.5\noffset_mv = {value}\n")


@pytest.mark.parametrize("values", [[-9.0, 5.0, 1.0], [5.0, 1.0, -9.0]])
def test_every_sample_is_read(tmp_path, values):
    _logs(tmp_path, values)
    assert sorted(offset.offsets(tmp_path)) == sorted(values)
    assert max(abs(offset.offsets(tmp_path))) == 9.0


def test_nominal_run_is_not_a_sample(tmp_path):
    _logs(tmp_path, [1.0, 2.0])
    nominal = tmp_path / "spec" / "trim_range" / "tt"
    nominal.mkdir()
    (nominal / "post.log").write_text("offset_mv = 50.0\n")
    assert sorted(offset.offsets(tmp_path)) == [1.0, 2.0]


def test_missing_figure_raises(tmp_path):
    _logs(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "trim_range" / "tt_sample_2" / "post.log").write_text("range_mv = 14.5\n")
    with pytest.raises(ValueError):
        offset.offsets(tmp_path)


def test_too_few_samples_raise(tmp_path):
    _logs(tmp_path, [1.0])
    with pytest.raises(ValueError):
        offset.offsets(tmp_path)


# --------------------------------------------------------------------------
# Seeds covered by their own trim range
# --------------------------------------------------------------------------

def _logs_with_ranges(tmp_path, pairs):
    for index, (value, span) in enumerate(pairs, start=1):
        folder = tmp_path / "spec" / "trim_range" / f"slow_cold_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"range_mv = {span}\noffset_mv = {value}\n")


def test_covered_fraction_known_answer(tmp_path):
    _logs_with_ranges(tmp_path, [(1.0, 14.5), (-5.0, 14.5), (12.0, 11.9), (-10.0, 9.0)])
    values, ranges = offset.samples(tmp_path)
    assert list(offset.covered(values, ranges)) == [True, True, False, False]
    assert offset.covered(values, ranges).mean() == 0.5


@pytest.mark.parametrize("value", [14.51, -14.51])
def test_seed_just_outside_is_not_covered(value):
    assert not offset.covered([value], [14.5])[0]
    assert offset.covered([value * 0.999], [14.5])[0]


def test_each_seed_is_held_to_its_own_range():
    assert list(offset.covered([8.0, 8.0], [7.9, 8.1])) == [False, True]
    assert list(offset.covered([8.0, 8.0], [8.1, 7.9])) == [True, False]


def test_swapped_sign_covers_nothing():
    assert not offset.covered([0.1, -0.1], [-14.5, -14.5]).any()


def test_missing_range_raises(tmp_path):
    _logs_with_ranges(tmp_path, [(1.0, 14.5), (2.0, 14.5)])
    (tmp_path / "spec" / "trim_range" / "slow_cold_sample_1" / "post.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(ValueError):
        offset.samples(tmp_path)


@pytest.mark.parametrize("text", ["range_mv = nan\noffset_mv = 1.0\n", "range_mv = 14.5\noffset_mv = 1.0.3\n"])
def test_garbled_figure_raises(tmp_path, text):
    _logs_with_ranges(tmp_path, [(1.0, 14.5), (2.0, 14.5)])
    (tmp_path / "spec" / "trim_range" / "slow_cold_sample_2" / "post.log").write_text(text)
    with pytest.raises(ValueError):
        offset.samples(tmp_path)


def test_summary_prints_the_fraction(tmp_path, capsys):
    _logs_with_ranges(tmp_path, [(1.0, 14.5), (-15.0, 14.5)])
    assert offset.main(["offset", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "covered_seeds = 1\n" in printed
    assert "covered_fraction = 0.5000\n" in printed


# --------------------------------------------------------------------------
# Samples whose simulation failed
# --------------------------------------------------------------------------

@pytest.mark.parametrize("lost", [1, 3])
def test_failed_sample_is_named_and_fails_the_summary(tmp_path, capsys, lost):
    _logs_with_ranges(tmp_path, [(1.0, 14.5), (2.0, 14.5), (3.0, 14.5)])
    (tmp_path / "spec" / "trim_range" / f"slow_cold_sample_{lost}" / "post.log").unlink()
    assert offset.failed_runs(tmp_path) == [f"slow_cold_sample_{lost}"]
    assert offset.main(["offset", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "seeds = 2\n" in printed
    assert "failed_seeds = 1\n" in printed
    assert f"no figures from slow_cold_sample_{lost}" in printed


def test_no_failed_sample_prints_zero(tmp_path, capsys):
    _logs_with_ranges(tmp_path, [(1.0, 14.5), (2.0, 14.5)])
    assert offset.failed_runs(tmp_path) == []
    assert offset.main(["offset", str(tmp_path)]) == 0
    assert "failed_seeds = 0\n" in capsys.readouterr().out
