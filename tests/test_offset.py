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
