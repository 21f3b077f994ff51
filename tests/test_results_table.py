import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import results_table  # noqa: E402

CONFIG = '''[[spec]]
name = "offset"
about = "Residual offset"
figure = "offset.residual_mv"
max = 3
samples = 30
statistic = "3sigma"

[[spec]]
name = "readout"
about = "Offset readout"
figure = "readout.error_ratio"
max = 1
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residual offset | at most 3 |  | mV |  |  |  | not measured |
| Offset readout | at most 1 | 0.9 |  | slow sample 3 | 0.2 | 0.9 | met |
'''


def test_row_without_values_is_listed_with_its_status(tmp_path, capsys):
    (tmp_path / "config.toml").write_text(CONFIG)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nreadout,slow sample 3,0.9,,schematic\n"
                                     "readout,slow sample 1,0.2,,schematic\n")
    results_table.main(str(tmp_path / "config.toml"), str(tmp_path / "run"), "Title", "make x")
    text = capsys.readouterr().out
    assert "   * - readout\n     - at most 1\n     - 0.2 to 0.9\n     - met" in text
    assert "   * - offset\n     - at most 3\n     - \n     - not measured" in text
    assert "The offset row gives its statistic over the samples instead: mean - 3 sigma to mean + 3 sigma." in text


def test_three_sigma_row_gives_its_two_ends(tmp_path, capsys):
    (tmp_path / "config.toml").write_text(CONFIG)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE.replace("|  | mV |  |  |  | not measured |",
                                                 "| -0.4049 | mV | typ, 3sigma of 30 samples | -0.4049 | 0.1554 | met |"))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "offset,\"typ, 3sigma of 30 samples\",-0.4049,mV,layout\n"
                                     "offset,\"typ, 3sigma of 30 samples\",0.1554,mV,layout\n")
    results_table.main(str(tmp_path / "config.toml"), str(tmp_path / "run"), "Title", "make x")
    text = capsys.readouterr().out
    assert "mean - 3 sigma to mean + 3 sigma" in text
    assert "   * - offset\n     - at most 3\n     - -0.4049 to 0.1554\n     - met" in text
