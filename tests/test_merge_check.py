import pytest

from measure.merge_check import compare, main, read_corners, worst
from measure.table import MeasureError


def write_run(folder, corners):
    for corner, (gm, alpha) in corners.items():
        path = folder / corner
        path.mkdir(parents=True)
        lines = []
        for code in (0, 13, 31):
            lines.append(f"gm_ns_code{code} = {gm[code]}")
            lines.append(f"alpha_pct_code{code} = {alpha[code]}")
        (path / "run.log").write_text("\n".join(lines) + "\n")
    return folder


GM = {0: 52.0, 13: 74.0, 31: 104.0}
ALPHA = {0: 0.40, 13: 0.45, 31: 0.50}


def test_known_differences(tmp_path):
    merged = write_run(tmp_path / "merged", {"tt": ({0: 52.052, 13: 74.0, 31: 104.0},
                                                    {0: 0.40, 13: 0.46, 31: 0.50})})
    unmerged = write_run(tmp_path / "unmerged", {"tt": (GM, ALPHA)})
    rows = compare(read_corners(merged), read_corners(unmerged))
    assert rows[0]["gm_pct"] == pytest.approx(0.1)
    assert rows[1]["alpha_points"] == pytest.approx(0.01)
    assert worst(rows) == pytest.approx((0.1, 0.01))


def test_worst_is_a_magnitude_in_either_order(tmp_path):
    low = write_run(tmp_path / "low", {"tt": ({0: 51.9, 13: 74.0, 31: 104.0}, ALPHA)})
    high = write_run(tmp_path / "high", {"tt": (GM, {0: 0.40, 13: 0.48, 31: 0.50})})
    one = worst(compare(read_corners(low), read_corners(high)))
    other = worst(compare(read_corners(high), read_corners(low)))
    assert one[0] == pytest.approx(100 * (1 - 51.9 / 52.0))
    assert other[0] == pytest.approx(100 * (52.0 / 51.9 - 1))
    assert one[1] == pytest.approx(0.03) and other[1] == pytest.approx(0.03)


def test_out_of_limit_fails_and_within_passes(tmp_path, capsys):
    unmerged = write_run(tmp_path / "unmerged", {"tt": (GM, ALPHA), "ff_hot": (GM, ALPHA)})
    near = write_run(tmp_path / "near", {"tt": (GM, ALPHA), "ff_hot": ({0: 52.05, 13: 74.0, 31: 104.0}, ALPHA)})
    far = write_run(tmp_path / "far", {"tt": (GM, ALPHA), "ff_hot": ({0: 52.2, 13: 74.0, 31: 104.0}, ALPHA)})
    assert main([str(near), str(unmerged)]) == 0
    assert "gm_difference_pct = 0.09615" in capsys.readouterr().out
    assert main([str(far), str(unmerged)]) == 1
    assert main([str(far), str(unmerged), "--no-limits"]) == 0


def test_missing_garbled_or_unequal_runs_fail(tmp_path):
    good = write_run(tmp_path / "good", {"tt": (GM, ALPHA)})
    other = write_run(tmp_path / "other", {"ss_cold": (GM, ALPHA)})
    with pytest.raises(MeasureError):
        compare(read_corners(good), read_corners(other))
    garbled = write_run(tmp_path / "garbled", {"tt": (GM, ALPHA)})
    (garbled / "tt" / "run.log").write_text("gm_ns_code0 = nan\n")
    with pytest.raises(MeasureError):
        read_corners(garbled)
    (tmp_path / "unfinished" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        read_corners(tmp_path / "unfinished")
    assert main([str(tmp_path / "none"), str(good)]) == 1
