# ==============================================================================
# test_enc_sweep.py -- ENC against detector capacitance record
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import enc_sweep  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f"{row},{where},{value},e,schematic\n" for row, where, value in rows))
    return path


def test_points_are_read_by_capacitance_and_temperature(tmp_path):
    path = write(tmp_path / "values.csv", [("enc_a", "tt cdet=5p temp=27", 442.3),
                                          ("enc_a", "tt cdet=18.5p temp=85", 905.0),
                                          ("enc_b", "tt cdet=40p temp=27", 1300.0)])
    points = enc_sweep.read_values(path, "enc_a")
    assert points == {(5.0, 27.0): 442.3, (18.5, 85.0): 905.0}


def test_a_missing_point_fails(tmp_path):
    points = {(5.0, 27.0): 442.3}
    with pytest.raises(enc_sweep.SweepError):
        enc_sweep.check_complete(points, [5.0, 10.0], [27.0], "enc_a")


def test_garbled_files_fail(tmp_path):
    with pytest.raises(enc_sweep.SweepError):
        enc_sweep.read_values(tmp_path / "none.csv", "enc_a")
    path = write(tmp_path / "values.csv", [("enc_a", "tt cdet=five temp=27", 442.3)])
    with pytest.raises(enc_sweep.SweepError):
        enc_sweep.read_values(path, "enc_a")
    path = write(tmp_path / "values.csv", [("enc_a", "tt cdet=5p temp=27", "nan?")])
    with pytest.raises(enc_sweep.SweepError):
        enc_sweep.read_values(path, "enc_a")
    path = write(tmp_path / "values.csv", [("enc_a", "tt cdet=5p temp=27", "nan")])
    with pytest.raises(enc_sweep.SweepError):
        enc_sweep.read_values(path, "enc_a")
    path = write(tmp_path / "values.csv", [("enc_b", "tt cdet=5p temp=27", 442.3)])
    with pytest.raises(enc_sweep.SweepError):
        enc_sweep.read_values(path, "enc_a")
