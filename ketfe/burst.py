"""Strobe-burst counts of the sequencer against the expected hits."""

import os
import re
import sys

LSB_FC = 50e-15 * 0.184 / 256 * 1e15  # Cinj times VINJREF over 256
THRESHOLD_FC = 1.0

LINE = re.compile(r"^code (\d+) (?:count (\d+) burst (\d+)|timeout)$")


class BurstLogError(ValueError):
    pass


def expected_hits(code, burst, lsb_fc=LSB_FC, threshold_fc=THRESHOLD_FC):
    return burst if code * lsb_fc > threshold_fc else 0


def read_counts(text):
    """Return (code, count, burst) rows; count is None for a code that timed out."""
    rows = []
    ended = False
    burst_seen = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line == "end":
            ended = True
            continue
        if ended:
            raise BurstLogError(f"line {number}: text after the end mark")
        match = LINE.match(line)
        if not match:
            raise BurstLogError(f"line {number}: unreadable: {line!r}")
        code = int(match.group(1))
        if match.group(2) is None:
            rows.append((code, None, burst_seen))
            continue
        count, burst = int(match.group(2)), int(match.group(3))
        if code > 255 or count > burst:
            raise BurstLogError(f"line {number}: impossible count: {line!r}")
        burst_seen = burst
        rows.append((code, count, burst))
    if not ended:
        raise BurstLogError("the scan did not finish")
    if not rows:
        raise BurstLogError("no code was scanned")
    if burst_seen is None:
        raise BurstLogError("every code timed out")
    return [(code, count, burst if burst is not None else burst_seen) for code, count, burst in rows]


def count_errors(rows):
    """Missing and extra hits over the scan; a code that timed out misses its whole burst."""
    errors = 0
    for code, count, burst in rows:
        expected = expected_hits(code, burst)
        errors += burst if count is None else abs(count - expected)
    return errors


def main(argv):
    if len(argv) > 2:
        print("usage: burst.py [burst_counts.txt]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "burst_counts.txt")
    try:
        with open(path) as handle:
            rows = read_counts(handle.read())
    except (OSError, BurstLogError) as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    for code, count, burst in rows:
        print(f"# code {code}: {count} of {burst}, expected {expected_hits(code, burst)}")
    print(f"errors = {count_errors(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
