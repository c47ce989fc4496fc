import pytest

from nansteer import adjust


def static_runs(tmp_path, values):
    """values: {iref: [(inl, dnl) per sample]} written as signoff's static run folders."""
    for iref, samples in values.items():
        for number, (inl, dnl) in enumerate(samples, start=1):
            folder = tmp_path / f"tt_iref_dc_{iref}u_sample_{number}"
            folder.mkdir()
            (folder / "post.log").write_text(f"inl_lsb = {inl}\ndnl_lsb = {dnl}\niterations = 10\n")
    return tmp_path


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_the_samples_in_either_order(tmp_path, order):
    samples = [(0.30, 0.10), (0.45, 0.05)]
    if order:
        samples.reverse()
    table = adjust.linearity(static_runs(tmp_path, {"15.7": samples}), 2)
    assert table == {15.7: (0.45, 0.10)}


def test_missing_sample_fails(tmp_path):
    folder = static_runs(tmp_path, {"15.7": [(0.3, 0.1)] * 2, "62.75": [(0.3, 0.1)]})
    with pytest.raises(ValueError):
        adjust.linearity(folder, 2)


def test_garbled_log_fails(tmp_path):
    folder = static_runs(tmp_path, {"15.7": [(0.3, 0.1)]})
    (folder / "tt_iref_dc_15.7u_sample_1" / "post.log").write_text("inl_lsb = 0.3\n")
    with pytest.raises(ValueError):
        adjust.linearity(folder, 1)


def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("full_scale_ma = 0.5\nfull_scale_ma = 0.6\n")
    with pytest.raises(ValueError):
        adjust.figures(log)


def test_full_scale_by_iref(tmp_path):
    for iref, scale in (("15.7", 0.5013), ("62.75", 2.003)):
        folder = tmp_path / f"tt_iref_dc_{iref}u"
        folder.mkdir()
        (folder / "run.log").write_text(f"source_margin_mv = 1\nfull_scale_ma = {scale}\n")
    hot = tmp_path / "tt_iref_dc_15.7u_temp_125"
    hot.mkdir()
    (hot / "run.log").write_text("full_scale_ma = 0.6\n")
    assert adjust.full_scale(tmp_path) == {15.7: 0.5013, 62.75: 2.003}


def test_a_run_of_another_corner_fails(tmp_path):
    (tmp_path / "slow_iref_dc_15.7u").mkdir()
    with pytest.raises(ValueError):
        adjust.full_scale(tmp_path)


def test_report_gives_the_offset_from_the_line():
    text = adjust.report({62.75: (0.3, 0.2)}, {62.75: 2.02})
    assert "| 62.75 | 2.0200 | +1.00 |" in text
