import pytest

from cravel import mismatch

LOG = """compression_db = {compression}
op1db_dbm = 4.84
pae_peak_pct = 16.3
gain_ss_db = 15.69
dc_power_quiescent_mw = 34.27
"""


def make_run(folder, name, compression=0.78, text=None):
    run = folder / name
    run.mkdir()
    (run / "command.log").write_text(text if text is not None else LOG.format(compression=compression))
    return run


def test_samples_read_in_order_and_judged(tmp_path):
    make_run(tmp_path, "ss_hot_sample_10", 1.2)
    make_run(tmp_path, "ss_hot_sample_2", 0.6)
    make_run(tmp_path, "ss_hot", 0.78)
    rows = mismatch.table(tmp_path)
    compression = [row for row in rows if row[1] == "compression_db"]
    assert [row[0] for row in compression] == ["nominal", "sample 2", "sample 10"]
    assert [row[5] for row in compression] == ["met", "met", "missed"]
    assert all(row[3] == "compression" and row[4] == "max 1" for row in compression)
    assert next(row for row in rows if row[1] == "op1db_dbm")[5] == "missed (stretch)"


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "ss_hot", text="compression_db = 0.5\n")
    with pytest.raises(mismatch.MismatchError, match="no op1db_dbm"):
        mismatch.table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    make_run(tmp_path, "ss_hot", text=LOG.format(compression="nan (the output never reaches 4 dBm)"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.table(tmp_path)


def test_missing_log_and_folder_fail(tmp_path):
    (tmp_path / "ss_hot").mkdir()
    with pytest.raises(mismatch.MismatchError, match="no bench log"):
        mismatch.table(tmp_path)
    with pytest.raises(mismatch.MismatchError, match="no such folder"):
        mismatch.table(tmp_path / "absent")
