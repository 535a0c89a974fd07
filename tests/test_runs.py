import numpy as np
import pytest

from biquads import responses, write_table
from jamb_biquad import MeasurementError, runs

FREQUENCY = np.geomspace(1e5, 1e9, 161)


def sweep_run(tmp_path, bands):
    run = tmp_path / "spec" / "sweep" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("No. of Data Rows : 161\n")
    for name, (f0, q) in bands.items():
        write_table(run / name, FREQUENCY, {"v(out)": responses(FREQUENCY, f0, q)[1]})
    return run


def test_folder_of_a_run(tmp_path):
    run = sweep_run(tmp_path, {})
    assert runs.folder(tmp_path, "sweep", "tt") == run


def test_missing_corner_fails(tmp_path):
    sweep_run(tmp_path, {})
    with pytest.raises(MeasurementError):
        runs.folder(tmp_path, "sweep", "ss_hot")


def test_folder_without_log_fails(tmp_path):
    (tmp_path / "spec" / "sweep" / "tt").mkdir(parents=True)
    with pytest.raises(MeasurementError):
        runs.folder(tmp_path, "sweep", "tt")


def test_known_bands_in_the_order_named(tmp_path):
    run = sweep_run(tmp_path, {"low.txt": (3e6, 0.7), "high.txt": (20e6, 2.0)})
    f0, q = runs.bandpass(run, ["low.txt", "high.txt"])
    assert f0 == pytest.approx([3e6, 20e6], rel=0.01)
    assert q == pytest.approx([0.7, 2.0], rel=0.02)
    f0, q = runs.bandpass(run, ["high.txt", "low.txt"])
    assert f0 == pytest.approx([20e6, 3e6], rel=0.01)
    assert q == pytest.approx([2.0, 0.7], rel=0.02)


def test_missing_table_fails(tmp_path):
    run = sweep_run(tmp_path, {"low.txt": (3e6, 0.7)})
    with pytest.raises(MeasurementError):
        runs.bandpass(run, ["low.txt", "high.txt"])


def test_table_without_output_fails(tmp_path):
    run = sweep_run(tmp_path, {})
    write_table(run / "low.txt", FREQUENCY, {"v(in)": responses(FREQUENCY, 3e6, 0.7)[1]})
    with pytest.raises(MeasurementError):
        runs.bandpass(run, ["low.txt"])
