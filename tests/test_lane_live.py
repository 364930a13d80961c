"""Words of the live lane, their comparison and the run's record"""

import numpy as np
import pytest

from benches import lane_live, measure
from channel import prbs

HEADER = ",".join(lane_live.WORD_COLUMNS)


def words_of(bits, start_ns=100.0, checker=None, locked=1, state=7, pid=30):
    """Word rows of 16 bits each, oldest bit in bit 0, 8 ns apart."""
    bits = np.asarray(bits).reshape(-1, 16)
    rows = []
    for index, chunk in enumerate(bits):
        data = sum(int(bit) << position for position, bit in enumerate(chunk))
        rows.append({"time_ns": start_ns + 8.0 * index, "data": data, "edge": 0, "pid": pid,
                     "pie": (pid + 16) % 64, "boost": 4, "offset": 31, "state": state,
                     "locked": locked, "freq": 0,
                     "checker_errors": 0 if checker is None else checker[index]})
    return rows


def write_words(path, rows):
    lines = [HEADER] + [f"{row['time_ns']:.3f},{row['data']:04x},{row['edge']:04x},{row['pid']},"
                        f"{row['pie']},{row['boost']},{row['offset']},{row['state']},"
                        f"{row['locked']},{row['checker_errors']},{row['freq']}" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_word_stream_oldest_first():
    print("bit 0 of a word is its oldest bit")
    stream = lane_live.word_stream([{"data": 0x0001}, {"data": 0x8000}])
    assert list(stream[:16]) == [1] + [0] * 15
    assert list(stream[16:]) == [0] * 15 + [1]


def test_read_words_known(tmp_path):
    print("a word file reads back to its numbers")
    rows = words_of(prbs.prbs7(32), checker=[0, 3])
    read = lane_live.read_words(write_words(tmp_path / "words.csv", rows))
    assert [word["data"] for word in read] == [row["data"] for row in rows]
    assert read[1]["checker_errors"] == 3
    assert read[1]["time_ns"] == pytest.approx(108.0)


@pytest.mark.parametrize("damage", ["header", "field", "hex", "time"])
def test_read_words_garbled(tmp_path, damage):
    print(f"a word file with a bad {damage} is refused")
    path = write_words(tmp_path / "words.csv", words_of(prbs.prbs7(32)))
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("pid", "phase")
    elif damage == "field":
        lines[1] = lines[1].rsplit(",", 1)[0]
    elif damage == "hex":
        lines[1] = lines[1].replace(lines[1].split(",")[1], "zz12")
    else:
        lines[2] = lines[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        lane_live.read_words(path)


def test_read_words_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane_live.read_words(tmp_path / "words.csv")


def test_compare_counts_errors_word_by_word():
    print("two flipped bits in words 1 and 3, sent 5 bits into the period")
    period = prbs.prbs7(127)
    sent = np.resize(period, 127 * 2)[5:5 + 64]
    received = sent.copy()
    received[16 + 4] ^= 1
    received[48 + 15] ^= 1
    outcome = lane_live.compare(words_of(received), period, 100.0, 4)
    assert outcome["errors"] == 2
    assert outcome["bits"] == 64
    assert outcome["offset"] == 5
    assert [row["errors"] for row in outcome["rows"]] == [0, 1, 1, 2]


def test_compare_window_and_checker():
    print("words before the window are left out; the checker counts from the word before it")
    period = prbs.prbs7(127)
    bits = np.resize(period, 16 * 6)
    rows = words_of(bits, start_ns=80.0, checker=[0, 4, 4, 5, 7, 7])
    rows[2]["locked"] = 0
    rows[4]["locked"] = 0
    rows[5]["state"] = 8
    outcome = lane_live.compare(rows, period, 96.0, 4)
    assert outcome["rows"][0]["time_ns"] == pytest.approx(96.0)
    assert outcome["errors"] == 0
    assert outcome["checker_errors"] == 3
    assert [row["checker_errors"] for row in outcome["rows"]] == [0, 1, 3, 3]
    assert outcome["checker_lock_word"] == 1
    assert outcome["unlocked_after_lock"] == 1
    assert outcome["off_mission_words"] == 1
    assert not lane_live.clean(outcome)


def test_clean_run():
    print("a run is clean only with no error, the checker locked and kept, mission throughout")
    period = prbs.prbs7(127)
    rows = words_of(np.resize(period, 16 * 4))
    rows[0]["locked"] = 0
    outcome = lane_live.compare(rows, period, 100.0, 4)
    assert outcome["checker_lock_word"] == 1 and lane_live.clean(outcome)
    for row in rows:
        row["locked"] = 0
    outcome = lane_live.compare(rows, period, 100.0, 4)
    assert outcome["checker_lock_word"] is None and not lane_live.clean(outcome)


def test_compare_too_few_words():
    rows = words_of(prbs.prbs7(48))
    with pytest.raises(measure.MeasureError):
        lane_live.compare(rows, prbs.prbs7(127), 100.0, 4)
    with pytest.raises(measure.MeasureError):
        lane_live.compare(rows, prbs.prbs7(127), 200.0, 1)


def test_code_span():
    print("the span of the codes is the least arc that holds them, across the wrap too")
    assert lane_live.code_span([10, 20, 14]) == 10
    assert lane_live.code_span([20, 14, 10]) == 10
    assert lane_live.code_span([62, 1, 63, 0]) == 3
    assert lane_live.code_span([1, 0, 63, 62]) == 3
    assert lane_live.code_span([5]) == 0
    with pytest.raises(measure.MeasureError):
        lane_live.code_span([])


def test_record(tmp_path):
    print("a record has its comment header, one row a word and a summary last")
    rows = [{"word": 0, "time_ns": 96.0, "pid": 30, "pie": 46, "errors": 0, "checker_errors": 0}]
    path = lane_live.write_record(tmp_path / "run.csv", ["generated by make", "second"], rows,
                                  summary="0 errors in 16 bits")
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# generated by make", "# second"]
    assert lines[2] == ",".join(lane_live.RECORD_COLUMNS)
    assert lines[3] == "0,96.000,30,46,0,0"
    assert lines[-1] == "# result: 0 errors in 16 bits"


def test_record_of_a_failure(tmp_path):
    path = lane_live.write_record(tmp_path / "run.csv", ["generated by make"], failure="no words")
    assert path.read_text().splitlines()[-1] == "# failed: no words"
    with pytest.raises(ValueError):
        lane_live.write_record(tmp_path / "run.csv", ["generated by make"])
    with pytest.raises(ValueError):
        lane_live.write_record(tmp_path / "run.csv", ["h"], summary="s", failure="f")
    with pytest.raises(ValueError):
        lane_live.write_record(tmp_path / "run.csv", [], summary="s")


@pytest.mark.parametrize("environ", [{"LANE_LIVE_CHANNEL": "medium"}, {"LANE_LIVE_PPM": "2OO"},
                                     {"LANE_LIVE_WORDS": "0"}, {"LANE_LIVE_PPM": "nan"}])
def test_options_refused(environ):
    with pytest.raises(ValueError):
        lane_live.Options(environ)


def test_options_known():
    options = lane_live.Options({"LANE_LIVE_CHANNEL": "short", "LANE_LIVE_PPM": "200",
                                 "LANE_LIVE_WORDS": "8"})
    assert (options.channel, options.ppm, options.words, options.record) == ("short", 200.0, 8, None)
