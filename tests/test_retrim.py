import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import retrim  # noqa: E402


def test_retrim_figures_each_once():
    text = "trim_code = -179\nresidual_m40_counts = 12.5\nresidual_85_counts = 30\n"
    assert retrim.sample_figures(text) == {"trim_code": -179.0, "residual_m40_counts": 12.5, "residual_85_counts": 30.0}
    with pytest.raises(ValueError):
        retrim.sample_figures(text.replace("residual_85_counts = 30\n", ""))
    with pytest.raises(ValueError):
        retrim.sample_figures(text + "trim_code = 3\n")


def test_retrim_table_worst_and_median():
    rows = [(1, {"trim_code": 1, "residual_m40_counts": 5, "residual_85_counts": 40}),
            (2, {"trim_code": 2, "residual_m40_counts": 20, "residual_85_counts": 1}),
            (3, {"trim_code": 3, "residual_m40_counts": 2, "residual_85_counts": 3})]
    text = retrim.table(rows)
    assert "Worst 40.0 and median 20.0 counts" in text
    assert "Worst 40.0" in retrim.table(list(reversed(rows)))
