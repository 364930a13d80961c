"""Training trace reader"""

import pytest

from benches import plot_training

HEADER = "time_us,state,boost,offset,pid,pie,prbs_lock\n"


def write(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    return path


def test_known_trace(tmp_path):
    path = write(tmp_path, HEADER + "0.1,CAL,0,32,0,16,0\n0.2,ACQ,5,31,63,15,0\n0.3,MISSION,5,31,1,17,1\n")
    trace = plot_training.read_trace(path)
    print("read", trace)
    assert list(trace["time_us"]) == [0.1, 0.2, 0.3]
    assert trace["state"] == ["CAL", "ACQ", "MISSION"]
    assert list(trace["pid"]) == [0, 63, 1]
    assert list(trace["pie"]) == [16, 15, 17]
    assert list(trace["prbs_lock"]) == [0, 0, 1]


@pytest.mark.parametrize("text", [
    "",
    "time,state\n0,CAL\n1,CAL\n2,CAL\n",
    HEADER + "0.1,CAL,0,32,0,16,0\n",
    HEADER + "0.1,CAL,0,32,0,16,0\n0.2,CAL,0,32,0,16\n0.3,CAL,0,32,0,16,0\n",
    HEADER + "0.1,CAL,0,32,0,16,0\n0.2,CAL,x,32,0,16,0\n0.3,CAL,0,32,0,16,0\n",
    HEADER + "0.3,CAL,0,32,0,16,0\n0.2,CAL,0,32,0,16,0\n0.4,CAL,0,32,0,16,0\n",
])
def test_garbled_trace_fails(tmp_path, text):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(write(tmp_path, text))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "none.csv")
