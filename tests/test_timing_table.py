# ----------------------------------------------------------------------------
# tests/test_timing_table.py  datasheet timing table from written run folders
# ----------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import timing_table  # noqa: E402

FIGURES = {
    "gap_min_ns": 0.69, "gap_max_ns": 1.05, "gap12_min_ns": 0.71, "gap12_max_ns": 0.75,
    "gap21_min_ns": 0.90, "gap21_max_ns": 1.05, "gap21_first_ns": 0.69, "early_lead_ns": 0.92,
    "hold_window_ns": 23.1, "gate_settle_mv": 0.8, "phi2_fall_after_clk_ns": 0.31,
}


def write_run(folder, corners, changes=None, extracted=True):
    """A run folder with the timing bench's post log at each corner."""
    for corner in corners:
        bench = folder / "spec" / "timing" / corner
        bench.mkdir(parents=True)
        figures = dict(FIGURES, **(changes or {}).get(corner, {}))
        bench.joinpath("post.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))
    netlists = folder / "netlists"
    netlists.mkdir()
    netlists.joinpath("ota.schematic.spice").write_text("")
    netlists.joinpath("sh_core.spice" if extracted else "sh_core.schematic.spice").write_text("")
    return folder


def test_every_row_met(tmp_path):
    run = write_run(tmp_path / "run", timing_table.CORNERS)
    figures, sources, _ = timing_table.collect([run])
    text = timing_table.document(figures, sources, "sign-off run at abc1234")
    assert "sign-off run at abc1234 (sh_core extracted, other blocks schematic)" in text
    assert "(missed)" not in text
    assert "Every timing row is met" in text
    assert "     - 0.71 to 0.75" in text


def test_miss_only_where_judged(tmp_path):
    # 1.5 ns of gap at tt is reported, at ss_hot it misses the 1.2 ns bound
    changes = {"tt": {"gap_max_ns": 1.5}, "ss_hot": {"gap_max_ns": 2.37, "gap21_max_ns": 2.37}}
    run = write_run(tmp_path / "run", timing_table.CORNERS, changes)
    figures, sources, _ = timing_table.collect([run])
    text = timing_table.document(figures, sources, "test run")
    assert "     - 1.50\n" in text
    assert "     - 2.37 (missed)\n" in text
    assert "The row clock_gap_max reads 2.370 ns at ss_hot against 1.2 ns." in text


def test_corners_from_several_folders(tmp_path):
    first = write_run(tmp_path / "a", ["tt", "ff_cold"])
    second = write_run(tmp_path / "b", ["ss_hot", "ss_cold"], extracted=False)
    figures, sources, _ = timing_table.collect([first, second])
    assert sorted(figures) == sorted(timing_table.CORNERS)
    assert sources["ss_cold"] == "all blocks schematic"


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path / "run", ["tt", "ss_hot", "ff_cold"])
    with pytest.raises(timing_table.TimingError, match="ss_cold"):
        timing_table.collect([run])


def test_corner_twice_fails(tmp_path):
    first = write_run(tmp_path / "a", timing_table.CORNERS)
    second = write_run(tmp_path / "b", ["tt"])
    with pytest.raises(timing_table.TimingError, match="twice"):
        timing_table.collect([first, second])


def test_missing_or_bad_figure_fails(tmp_path):
    run = write_run(tmp_path / "run", timing_table.CORNERS, {"tt": {"gate_settle_mv": "nan"}})
    with pytest.raises(timing_table.TimingError, match="gate_settle_mv"):
        timing_table.collect([run])
    log = run / "spec" / "timing" / "tt" / "post.log"
    log.write_text(log.read_text().replace("gate_settle_mv = nan\n", ""))
    with pytest.raises(timing_table.TimingError, match="lacks gate_settle_mv"):
        timing_table.collect([run])


def test_unknown_netlist_source_fails(tmp_path):
    run = write_run(tmp_path / "run", timing_table.CORNERS)
    for path in (run / "netlists").iterdir():
        path.unlink()
    (run / "netlists").rmdir()
    with pytest.raises(timing_table.TimingError, match="netlist source"):
        timing_table.collect([run])
