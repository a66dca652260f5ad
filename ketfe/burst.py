"""Strobe-burst counts of the sequencer against the expected hits.

The bench takes its threshold from a calibration burst of the injector
itself, logged first as ``calibration code C count N burst B``: the threshold
follower holds the peak of that injection. A scanned code is expected to hit
on every strobe when it is above the calibration code, that is when its
charge is above the calibration charge through the same Cinj and VINJREF,
and never otherwise. The count of the calibration burst is not judged: it
sits on the discriminator's 50% point by construction.
"""

import os
import re
import sys

LSB_FC = 50e-15 * 0.184 / 256 * 1e15  # Cinj times VINJREF over 256, nominal

LINE = re.compile(r"^code (\d+) (?:count (\d+) burst (\d+)|timeout)$")
CALIBRATION = re.compile(r"^calibration code (\d+) count (\d+) burst (\d+)$")


class BurstLogError(ValueError):
    pass


def expected_hits(code, burst, calibration_code):
    """Hits expected at code: the whole burst above the calibration code, none otherwise."""
    return burst if code > calibration_code else 0


def read_log(text):
    """Return (calibration, rows) from a burst log.

    calibration is (code, count, burst) of the calibration burst, which must
    come first; rows are (code, count, burst) of the scanned codes, with count
    None for a code that timed out.
    """
    rows = []
    calibration = None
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
        if line.startswith("calibration"):
            if calibration is not None:
                raise BurstLogError(f"line {number}: second calibration line: {line!r}")
            if rows:
                raise BurstLogError(f"line {number}: calibration line after the scan started: {line!r}")
            if re.match(r"^calibration code \d+ timeout$", line):
                raise BurstLogError(f"line {number}: the calibration burst timed out, "
                                    f"so the threshold is unset: {line!r}")
            match = CALIBRATION.match(line)
            if not match:
                raise BurstLogError(f"line {number}: unreadable calibration line: {line!r}")
            code, count, burst = (int(group) for group in match.groups())
            if code > 255 or count > burst or burst == 0:
                raise BurstLogError(f"line {number}: impossible calibration line: {line!r}")
            calibration = (code, count, burst)
            continue
        if calibration is None:
            raise BurstLogError(f"line {number}: no calibration line before the scan, "
                                "so the threshold has no reference code")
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
    if calibration is None:
        raise BurstLogError("no calibration line, so the threshold has no reference code")
    if not ended:
        raise BurstLogError("the scan did not finish")
    if not rows:
        raise BurstLogError("no code was scanned")
    if burst_seen is None:
        raise BurstLogError("every code timed out")
    rows = [(code, count, burst if burst is not None else burst_seen) for code, count, burst in rows]
    return calibration, rows


def count_errors(rows, calibration_code):
    """Missing and extra hits over the scan; a code that timed out misses its whole burst."""
    errors = 0
    for code, count, burst in rows:
        expected = expected_hits(code, burst, calibration_code)
        errors += burst if count is None else abs(count - expected)
    return errors


def main(argv):
    if len(argv) > 2:
        print("usage: burst.py [burst_counts.txt]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "burst_counts.txt")
    try:
        with open(path) as handle:
            calibration, rows = read_log(handle.read())
    except (OSError, BurstLogError) as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    cal_code, cal_count, cal_burst = calibration
    print(f"# calibration code {cal_code} ({cal_code * LSB_FC:.2f} fC nominal): "
          f"{cal_count} of {cal_burst}, not judged")
    for code, count, burst in rows:
        print(f"# code {code}: {count} of {burst}, expected {expected_hits(code, burst, cal_code)}")
    print(f"errors = {count_errors(rows, cal_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
