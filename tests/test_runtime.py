"""ridgeband.runtime: run folders' spans, grouped by bench; a folder without its start file fails."""

import os

import pytest

from ridgeband import runtime


def _run(folder, start, end, name="run.log.cmd"):
    folder.mkdir(parents=True)
    (folder / name).write_text("cmd\n")
    (folder / "out.raw").write_text("x\n")
    os.utime(folder / name, (start, start))
    os.utime(folder / "out.raw", (end, end))


def test_spans_grouped_by_bench(tmp_path):
    _run(tmp_path / "spec/sp/tt", 1000, 1030)
    _run(tmp_path / "spec/sp/slow_hot", 2000, 2090)
    _run(tmp_path / "spec/cal/tt_sample_1", 50, 250, "command.log.cmd")
    _run(tmp_path / "faults/f1/spec/cmstab/tt", 0, 60)
    got = runtime.runs(tmp_path)
    assert sorted(got["spec sp"]) == [30, 90]
    assert got["spec cal"] == [200]
    assert got["faults f1"] == [60]
    text = runtime.table([tmp_path])
    assert "| all | | | 6.3 |" in text          # (30 + 90 + 200 + 60) s = 6.33 minutes


def test_missing_start_file_fails(tmp_path):
    (tmp_path / "spec/sp/tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        runtime.run_seconds(tmp_path / "spec/sp/tt")
    with pytest.raises(FileNotFoundError):
        runtime.runs(tmp_path / "nothing")
