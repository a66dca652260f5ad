import pytest

from ketfe.burst import BurstLogError, count_errors, expected_hits, main, read_log

CLEAN = """calibration code 28 count 1 burst 2
code 0 count 0 burst 2
code 14 count 0 burst 2
code 32 count 2 burst 2
code 35 count 2 burst 2
code 56 count 2 burst 2
code 255 count 2 burst 2
code 0 count 0 burst 2
end
"""


def errors(text):
    (calibration_code, _, _), rows = read_log(text)
    return count_errors(rows, calibration_code)


def test_clean_scan_has_no_error():
    assert errors(CLEAN) == 0


def test_calibration_line_is_read():
    calibration, rows = read_log(CLEAN)
    assert calibration == (28, 1, 2)
    assert rows[0] == (0, 0, 2)
    assert len(rows) == 7


@pytest.mark.parametrize("count", [0, 1, 2])
def test_calibration_count_is_not_judged(count):
    text = CLEAN.replace("calibration code 28 count 1", f"calibration code 28 count {count}")
    assert errors(text) == 0


def test_threshold_side():
    # above the calibration code hits, at or below it does not
    assert expected_hits(27, 4, 28) == 0
    assert expected_hits(28, 4, 28) == 0
    assert expected_hits(29, 4, 28) == 4
    assert expected_hits(32, 2, 28) == 2
    assert expected_hits(14, 4, 28) == 0
    assert expected_hits(0, 2, 28) == 0
    assert expected_hits(255, 2, 28) == 2


def test_unequal_codes_in_both_orders():
    assert expected_hits(32, 2, 28) == 2
    assert expected_hits(28, 2, 32) == 0
    assert expected_hits(29, 2, 28) == 2
    assert expected_hits(28, 2, 29) == 0


def test_expectation_follows_the_logged_calibration_code():
    # code 32 is judged against the calibration code of the log, not a fixed charge
    text = CLEAN.replace("calibration code 28", "calibration code 33")
    assert errors(text) == 2
    text = text.replace("code 32 count 2", "code 32 count 0")
    assert errors(text) == 0


def test_missing_and_extra_hits_both_count():
    text = CLEAN.replace("code 32 count 2", "code 32 count 1").replace(
        "code 14 count 0", "code 14 count 2")
    assert errors(text) == 3


def test_ff_cold_miss_of_2026_12_22_counts_once():
    text = CLEAN.replace("code 32 count 2", "code 32 count 1")
    assert errors(text) == 1


def test_false_hit_after_full_scale_counts():
    text = CLEAN.replace("end\n", "code 0 count 1 burst 2\nend\n")
    assert errors(text) == 1


def test_timeout_misses_the_whole_burst():
    text = CLEAN.replace("code 255 count 2 burst 2", "code 255 timeout")
    assert errors(text) == 2


@pytest.mark.parametrize("text", [
    # calibration line missing
    CLEAN.replace("calibration code 28 count 1 burst 2\n", ""),
    # calibration line garbled
    CLEAN.replace("calibration code 28 count 1 burst 2", "calibration code 28 count garbled"),
    CLEAN.replace("calibration code 28 count 1 burst 2", "calibration 28 count 1 burst 2"),
    CLEAN.replace("calibration code 28 count 1 burst 2", "calibration code 28 count 1"),
    CLEAN.replace("calibration code 28 count 1 burst 2", "calibration code 28 count 3 burst 2"),
    CLEAN.replace("calibration code 28 count 1 burst 2", "calibration code 256 count 1 burst 2"),
    # calibration burst timed out: the threshold was never set
    CLEAN.replace("calibration code 28 count 1 burst 2", "calibration code 28 timeout"),
    # calibration line after the scan started, or twice
    CLEAN.replace("calibration code 28 count 1 burst 2\ncode 0 count 0 burst 2",
                  "code 0 count 0 burst 2\ncalibration code 28 count 1 burst 2"),
    CLEAN.replace("end\n", "calibration code 28 count 1 burst 2\nend\n"),
    # the calibration line read as a scanned code is not accepted either
    CLEAN.replace("calibration code 28 count 1 burst 2", "code 28 count 1 burst 2"),
])
def test_missing_or_garbled_calibration_raises(text):
    with pytest.raises(BurstLogError, match="calibration"):
        read_log(text)


@pytest.mark.parametrize("text", [
    "",
    "calibration code 28 count 1 burst 2\n",
    "calibration code 28 count 1 burst 2\nend\n",
    "calibration code 28 count 1 burst 2\ncode 0 count 0 burst 2\n",
    "calibration code 28 count 1 burst 2\ncode 0 count 0 burst 2\ncode 14 count garbled\nend\n",
    "calibration code 28 count 1 burst 2\ncode 0 count 3 burst 2\nend\n",
    "calibration code 28 count 1 burst 2\ncode 0 timeout\nend\n",
    "calibration code 28 count 1 burst 2\nend\ncode 0 count 0 burst 2\n",
])
def test_garbled_logs_raise(text):
    with pytest.raises(BurstLogError):
        read_log(text)


def test_main_reports_errors_and_fails_without_calibration(tmp_path, capsys):
    log = tmp_path / "burst_counts.txt"
    log.write_text(CLEAN.replace("code 32 count 2", "code 32 count 1"))
    assert main(["burst.py", str(log)]) == 0
    out = capsys.readouterr().out
    assert "# calibration code 28" in out and "not judged" in out
    assert "errors = 1" in out.splitlines()[-1]
    log.write_text(CLEAN.replace("calibration code 28 count 1 burst 2\n", ""))
    assert main(["burst.py", str(log)]) == 1
    assert "calibration" in capsys.readouterr().err
