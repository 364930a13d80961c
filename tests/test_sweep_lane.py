"""Sweep readers: figures of the lane runs, offset samples and codes"""

import pytest

from benches import sweep_bench, sweep_lane
from benches.sweep_lane import SweepError

POINT_LOG = """corner tt: 1.2 V, 27.0 C, point on the long channel
lane deck: long channel, boost 3, offset 30, pid 12, pie 28, 8 words of prbs7 from bit 0
lane: 2 errors in 64 bits over 8 words (transistors)
errors = 2
bits = 64
words = 8
eye_height_mvppd = 1043.7
eye_width_ui = 0.796875
"""

CROSSED_LOG = """corner ss_cold: 1.14 V, 0.0 C, mode lane
trained codes: boost 4, offset 33 (the trim of boost 4), pid 7 (circular mean 6.81), pie 23
lane: 0 errors in 256 bits over 32 words (transistors)
errors = 0
bits = 256
eye_height_mvppd = 912.4
eye_width_ui = 0.7812
energy_pj_per_bit = 9.71
model_eye_error_pct = 12.3
sampling_offset_ui = 0.05
"""

TRAIN_LOG = """corner ss: 1.14 V, 105.0 C, train on the long channel
boost_code = 5
offset_code = 31
pid_code = 60
pie_code = 12
pid_mean = 59.8
"""


class Finished:
    """A finished job as the pool leaves it, with its command log in place."""

    def __init__(self, tmp_path, bench, text, returncode=0, corner="tt"):
        self.out = tmp_path / "run"
        folder = self.out / "spec" / bench / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
        self.returncode = returncode
        self.log = tmp_path / "run.log"
        self.log.write_text(f"{bench} {corner}: the command of bench {bench} exited with "
                            f"{returncode}\n")

    def log_text(self):
        return self.log.read_text()


def test_point_figures():
    print("a lane point's log gives its errors, bits and eye")
    found = sweep_lane.read_figures(POINT_LOG, ("errors", "bits", "eye_height_mvppd",
                                                "eye_width_ui"))
    assert found == {"errors": 2, "bits": 64, "eye_height_mvppd": 1043.7,
                     "eye_width_ui": 0.796875}


def test_crossed_figures():
    print("the lane bench's log gives the crossed row, errors and bits not swapped")
    found = sweep_lane.read_figures(CROSSED_LOG, sweep_lane.LANE_NAMES + ("model_eye_error_pct",))
    assert (found["errors"], found["bits"]) == (0, 256)
    assert found["eye_height_mvppd"] == pytest.approx(912.4)
    assert found["model_eye_error_pct"] == pytest.approx(12.3)


def test_missing_figure_fails():
    print("a log without bits fails")
    with pytest.raises(SweepError, match="printed no bits"):
        sweep_lane.read_figures(POINT_LOG.replace("bits = 64\n", ""), ("errors", "bits"))


@pytest.mark.parametrize("line", ["bits = 64x", "bits = nan", "bits = -64", "bits = 6.5",
                                  "errors = "])
def test_garbled_figure_fails(line):
    print(f"a garbled figure fails: {line!r}")
    name = line.split()[0]
    text = POINT_LOG.replace(f"{name} = {2 if name == 'errors' else 64}\n", line + "\n")
    with pytest.raises(SweepError):
        sweep_lane.read_figures(text, ("errors", "bits"))


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(SweepError, match="twice"):
        sweep_lane.read_figures(POINT_LOG + "errors = 0\n", ("errors", "bits"))


def test_outcome_of_a_run_with_a_missed_row(tmp_path):
    print("signoff sim exits 1 on a missed row: the figures still stand")
    job = Finished(tmp_path, "lane", CROSSED_LOG, returncode=1, corner="ss_cold")
    found = sweep_lane.outcome(job, "lane", sweep_lane.LANE_NAMES)
    assert found["bits"] == 256


def test_outcome_of_a_crash_gives_the_reason(tmp_path):
    print("a bench that stopped before its last figure fails with its error line")
    text = CROSSED_LOG.split("energy_pj")[0] + (
        "Traceback (most recent call last):\n"
        "benches.measure.MeasureError: transistor eye is closed; the model cannot be compared\n")
    job = Finished(tmp_path, "lane", text, returncode=1, corner="ss_cold")
    with pytest.raises(SweepError, match="eye is closed"):
        sweep_lane.outcome(job, "lane", sweep_lane.LANE_NAMES)


def test_outcome_without_a_run_folder(tmp_path):
    job = Finished(tmp_path, "lane_point", None, returncode=2)
    with pytest.raises(SweepError, match="exit 2"):
        sweep_lane.outcome(job, "lane_point", ("errors", "bits"))


def test_training_codes(tmp_path):
    job = Finished(tmp_path, "lane_train", TRAIN_LOG, corner="ss")
    found = sweep_lane.outcome(job, "lane_train", sweep_lane.CODE_NAMES)
    assert [int(found[name]) for name in sweep_lane.CODE_NAMES] == [5, 31, 60, 12]


def test_codes_around_wrap_and_keep_pie_16_after_pid():
    print("pid 60 moved by +5 wraps to 1, pie to 17; by -12 it is 48, pie 0")
    assert sweep_lane.codes_around((5, 31, 60, 12), 5) == (5, 31, 1, 17)
    assert sweep_lane.codes_around((5, 31, 60, 12), -12) == (5, 31, 48, 0)
    assert sweep_lane.codes_around((5, 31, 3, 19), -4) == (5, 31, 63, 15)


def offset_log(pretrim, residual):
    return (f"residual_d0_c0_mv = 0.462\npretrim_c0_mv = {pretrim}\n"
            "offset before trim taken at boost code 0\nresidual_bracket_mv = 0.1903\n"
            f"residual_mv = {residual}\npretrim_mv = {pretrim}\npretrim_over_range = -0.1710\n")


def test_offset_rows(tmp_path):
    print("three samples: two read, one without its post log fails")
    for sample, (pretrim, residual) in ((1, (-7.8664, 0.8562)), (3, (8.6783, 1.098))):
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(offset_log(pretrim, residual))
    rows = sweep_lane.offset_rows(tmp_path, "tt", 3)
    assert [row["sample"] for row in rows] == [1, 2, 3]
    assert (rows[0]["pretrim_mv"], rows[0]["residual_mv"], rows[0]["status"]) == \
        ("-7.866", "0.856", "ok")
    assert (rows[2]["pretrim_mv"], rows[2]["residual_mv"]) == ("8.678", "1.098")
    assert rows[1]["status"].startswith("failed") and rows[1]["residual_mv"] == ""


def test_offset_row_garbled(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(offset_log("-7.8664", "0.85.62"))
    rows = sweep_lane.offset_rows(tmp_path, "tt", 1)
    assert rows[0]["status"].startswith("failed: garbled")


def test_reason_takes_the_last_error_line():
    text = "lane deck\nTraceback\nspice.SpiceError: ngspice exited 1 on lane_long_0.sp\n"
    assert sweep_lane.reason(text, 1) == "exit 1: spice.SpiceError: ngspice exited 1 on lane_long_0.sp"
    assert sweep_lane.reason("", None) == "no output"


def test_offsets_option():
    assert sweep_lane.offsets("-2:2") == [-2, -1, 0, 1, 2]
    assert sweep_lane.offsets("0,3") == [0, 3]
    with pytest.raises(SweepError):
        sweep_lane.offsets("a:3")


def test_point_codes():
    assert sweep_bench.parse_codes("3,30,12,28") == (3, 30, 12, 28)
    for text in ("untrained", "3,30,12", "8,30,12,28", "3,30,64,28", "3,30,-1,28"):
        with pytest.raises(ValueError):
            sweep_bench.parse_codes(text)


def test_stream_errors_do_not_wrap():
    print("PRBS31 bits 20 on from a stream of 100, one flipped: one error at offset 20")
    from channel import prbs
    sent = prbs.prbs31(100)
    received = sent[20:84].copy()
    received[5] ^= 1
    result = sweep_bench.stream_errors(sent, received)
    assert (result["errors"], result["bits"], result["offset"]) == (1, 64, 20)
    with pytest.raises(Exception):
        sweep_bench.stream_errors(sent[:10], received)


def test_pool_runs_jobs_that_finished_jobs_add(tmp_path):
    print("a finished job adds another; exit codes are kept, weights fit the slots")
    pool = sweep_lane.Pool(2)
    seen = []

    def then(job):
        seen.append(job.name)
        pool.add(sweep_lane.Job("second", ["sh", "-c", "exit 3"], tmp_path / "second",
                                done=lambda job: seen.append(job.name)))

    pool.add(sweep_lane.Job("first", ["true"], tmp_path / "first", weight=2, done=then))
    pool.run()
    assert seen == ["first", "second"]
    assert [job.returncode for job in pool.finished] == [0, 3]
    with pytest.raises(SweepError):
        pool.add(sweep_lane.Job("too wide", ["true"], tmp_path / "wide", weight=3))


class DeckCorner:
    """Just what the lane deck writer reads of a corner run."""

    def __init__(self, folder):
        self.folder, self.vdd = folder, 1.2

    def preamble(self, title):
        return title + "\n"


def test_deck_window_pattern_and_skip(tmp_path):
    print("a PRBS31 deck of 5 words from bit 100: its source holds the stream from bit 100, "
          "and its transient ends 5 words and the flush after the first compared word")
    from benches import lane
    from channel import prbs
    path, names, sent = lane.write_deck(DeckCorner(tmp_path), "long", 4, 31, 61, 13,
                                        window_words=5, pattern=prbs.prbs31, skip=100)
    first, last, stop = lane.compare_window("long", 5)
    assert last - first == pytest.approx(5 * 8 * 500e-12)
    assert list(sent) == list(prbs.prbs31(100 + len(sent))[100:])
    assert f"tran 2.000e-11 {stop:.4e} uic" in path.read_text()
    _, _, default = lane.write_deck(DeckCorner(tmp_path), "long", 4, 31, 61, 13)
    assert list(default) == list(prbs.prbs7(len(default)))
