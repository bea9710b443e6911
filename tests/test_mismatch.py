import statistics

import pytest

import mismatch

POST = """t_on_us = 10.8144
vd_min_v = {low}
vd_max_v = {high}
ripple_mv = 17.67
"""


def write_samples(out, pairs, corner="typical"):
    for sample, (low, high) in enumerate(pairs, start=1):
        folder = out / "spec" / "failsafe_low" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(POST.format(low=low, high=high))
    return out


PAIRS = [(1.55, 1.57), (1.53, 1.55), (1.59, 1.61), (1.51, 1.57)]


def test_known_answer(tmp_path):
    result = mismatch.summary(mismatch.collect(write_samples(tmp_path, PAIRS), "failsafe_low", "typical", 4))
    assert result["vd_min_v"]["mean"] == pytest.approx(1.545, abs=1e-9)
    # sample sigma (n - 1), which is 15% above the population sigma at four samples
    assert result["vd_min_v"]["sigma"] == pytest.approx(0.034157, rel=1e-4)
    assert result["vd_max_v"]["mean"] == pytest.approx(1.575, abs=1e-9)
    assert result["vd_max_v"]["sigma"] == pytest.approx(0.025166, rel=1e-4)
    assert result["vd_mid_v"]["mean"] == pytest.approx(1.56, abs=1e-9)
    assert result["vd_mid_v"]["sigma"] == pytest.approx(statistics.stdev([1.56, 1.54, 1.60, 1.54]), rel=1e-9)
    assert result["vd_min_v"]["least"] == pytest.approx(1.51)
    assert result["vd_max_v"]["greatest"] == pytest.approx(1.61)


def test_mid_window_pairs_each_sample(tmp_path):
    pairs = [(1.50, 1.70), (1.55, 1.65), (1.60, 1.60)]
    result = mismatch.summary(mismatch.collect(write_samples(tmp_path, pairs), "failsafe_low", "typical", 3))
    assert result["vd_mid_v"]["sigma"] == pytest.approx(0.0, abs=1e-12)
    assert result["vd_min_v"]["sigma"] == pytest.approx(0.05, rel=1e-9)


def test_least_and_greatest_in_either_order(tmp_path):
    forward = mismatch.summary(mismatch.collect(write_samples(tmp_path / "a", PAIRS), "failsafe_low", "typical", 4))
    backward = mismatch.summary(mismatch.collect(write_samples(tmp_path / "b", PAIRS[::-1]), "failsafe_low", "typical", 4))
    for result in (forward, backward):
        assert result["vd_mid_v"]["least"] == pytest.approx(1.54)
        assert result["vd_mid_v"]["greatest"] == pytest.approx(1.60)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, PAIRS)
    with pytest.raises(mismatch.SampleError, match="sample 5"):
        mismatch.collect(tmp_path, "failsafe_low", "typical", 5)


@pytest.mark.parametrize("text", ["vd_min_v = x\nvd_max_v = 1.6\n", "vd_max_v = 1.6\n", "",
                                  "failsafe_post: no vector drain\n", "vd_min_v = nan\nvd_max_v = 1.6\n",
                                  "vd_min_v = 1.5\nvd_min_v = 1.4\nvd_max_v = 1.6\n",
                                  "vd_min_v = 1.7\nvd_max_v = 1.6\n"])
def test_garbled_sample_fails(tmp_path, text, capsys):
    write_samples(tmp_path, PAIRS)
    (tmp_path / "spec" / "failsafe_low" / "typical_sample_3" / "post.log").write_text(text)
    assert mismatch.main([str(tmp_path), "--samples", "4"]) == 1
    assert "sample 3" in capsys.readouterr().err


def test_main_prints_count_and_figures(tmp_path, capsys):
    write_samples(tmp_path, PAIRS)
    assert mismatch.main([str(tmp_path), "--samples", "4"]) == 0
    printed = capsys.readouterr().out
    assert "4 mismatch samples" in printed
    assert "vd_mid_v" in printed and "1.5600" in printed
