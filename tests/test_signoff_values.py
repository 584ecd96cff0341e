# ==============================================================================
# test_signoff_values.py -- reader of signoff's values.csv
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import signoff_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text, encoding="utf-8")
    return path


def test_rows_are_read_with_value_and_unit(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "enc_a,tt temp=27,877.559,e,schematic\n"
                                                   "peaking_b,slow_cold,354.003,ns,schematic\n")
    assert signoff_values.read_values(path) == {("enc_a", "tt temp=27"): (877.559, "e"),
                                                ("peaking_b", "slow_cold"): (354.003, "ns")}


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(signoff_values.ValuesError):
        signoff_values.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nenc_a,tt,877.5\n",
    HEADER + "enc_a,tt,877.5,e\n",
    HEADER + "enc_a,tt,,e,schematic\n",
    HEADER + "enc_a,tt,877.5 e,e,schematic\n",
])
def test_a_garbled_file_fails(tmp_path, text):
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(signoff_values.ValuesError):
        signoff_values.read_values(path)
