# ----------------------------------------------------------------------------
# tests/test_pin_loads_table.py  datasheet pin load table from written logs
# ----------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import pin_loads_table  # noqa: E402


def write_run(folder, corners, changes=None):
    for corner in corners:
        bench = folder / "spec" / "pin_loads" / corner
        bench.mkdir(parents=True)
        values = {figure: 1.0 for *_, figure, _, _ in pin_loads_table.LINES}
        values["vin_charge_change_low_pc"] = 1e-5
        values.update((changes or {}).get(corner, {}))
        # meas lines as ngspice prints them sit beside the echoed figures
        text = "qin_a               =  1.57046e-13 from=  2.0e-07 to=  2.5e-07\n"
        text += "".join(f"{name} = {value}\n" for name, value in values.items())
        bench.joinpath("run.log").write_text(text)
    return folder


def test_table_has_every_corner(tmp_path):
    run = write_run(tmp_path / "run", pin_loads_table.CORNERS, {"ff_cold": {"vin_peak_high_ma": 2.1664}})
    text = pin_loads_table.table(pin_loads_table.collect([run]))
    assert "   * - vin\n     - peak current at 1.65 V\n     - 1.00\n     - 1.00\n     - 1.00\n     - 2.17\n" in text


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path / "run", ["tt", "ss_hot", "ss_cold"])
    with pytest.raises(pin_loads_table.LoadError, match="ff_cold"):
        pin_loads_table.collect([run])


def test_unsettled_booster_fails(tmp_path):
    run = write_run(tmp_path / "run", pin_loads_table.CORNERS, {"tt": {"vin_charge_change_low_pc": 0.05}})
    with pytest.raises(pin_loads_table.LoadError, match="still changes"):
        pin_loads_table.collect([run])


def test_missing_figure_fails(tmp_path):
    run = write_run(tmp_path / "run", pin_loads_table.CORNERS)
    log = run / "spec" / "pin_loads" / "tt" / "run.log"
    log.write_text(log.read_text().replace("ibias_v = 1.0\n", ""))
    with pytest.raises(pin_loads_table.LoadError, match="lacks ibias_v"):
        pin_loads_table.collect([run])
