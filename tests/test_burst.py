import pytest

from ketfe.burst import BurstLogError, count_errors, expected_hits, read_counts

CLEAN = """code 0 count 0 burst 2
code 14 count 0 burst 2
code 32 count 2 burst 2
code 255 count 2 burst 2
code 0 count 0 burst 2
end
"""


def test_clean_scan_has_no_error():
    assert count_errors(read_counts(CLEAN)) == 0


def test_threshold_side():
    assert expected_hits(27, 4) == 0
    assert expected_hits(28, 4) == 4
    assert expected_hits(14, 4) == 0


def test_missing_and_extra_hits_both_count():
    text = CLEAN.replace("code 32 count 2", "code 32 count 1").replace(
        "code 14 count 0", "code 14 count 2")
    assert count_errors(read_counts(text)) == 3


def test_false_hit_after_full_scale_counts():
    text = CLEAN.replace("end\n", "code 0 count 1 burst 2\nend\n")
    assert count_errors(read_counts(text)) == 1


def test_timeout_misses_the_whole_burst():
    text = CLEAN.replace("code 255 count 2 burst 2", "code 255 timeout")
    assert count_errors(read_counts(text)) == 2


@pytest.mark.parametrize("text", [
    "",
    "code 0 count 0 burst 2\n",
    "code 0 count 0 burst 2\ncode 14 count garbled\nend\n",
    "code 0 count 3 burst 2\nend\n",
    "code 0 timeout\nend\n",
    "end\ncode 0 count 0 burst 2\n",
])
def test_garbled_logs_raise(text):
    with pytest.raises(BurstLogError):
        read_counts(text)
