import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def make_run(folder, start, end, command="run.log.cmd", log="run.log"):
    os.makedirs(folder)
    for name, stamp in ((command, start), ("run.sp", start + 1), (log, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_spans_summed_per_bench(tmp_path):
    make_run(tmp_path / "pulse" / "tt", 1000, 1090)
    make_run(tmp_path / "pulse" / "ss_hot", 1000, 1030)
    make_run(tmp_path / "trim" / "tt_sample_1", 2000, 2240, "command.log.cmd", "command.log")
    times = bench_times.bench_times(str(tmp_path))
    assert times == {"pulse": (2, 120.0), "trim": (1, 240.0)}
    text = bench_times.table(times)
    assert text.index("| trim |") < text.index("| pulse |")
    assert "| all | 3 | 6.0 |" in text


@pytest.mark.parametrize("missing", ["run.log.cmd", "run.log"])
def test_run_without_command_or_log_fails(tmp_path, missing):
    make_run(tmp_path / "pulse" / "tt", 1000, 1090)
    os.remove(tmp_path / "pulse" / "tt" / missing)
    with pytest.raises(ValueError):
        bench_times.bench_times(str(tmp_path))


def test_empty_spec_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.bench_times(str(tmp_path))
    assert bench_times.main([str(tmp_path / "absent")]) == 1
