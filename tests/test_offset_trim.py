"""Residual and offset before trim of the offset bench"""

import pytest

from benches import offset_trim, spice

# DAC transfer at the LA input and the two slicers' flips, in mV
BASE_MV = -55.0
STEP_MV = 1.7
FLIPS_MV = (3.1, 2.0)
# trim 34 sits at 2.8 mV, so d0 flips 0.3 mV above it and d1 0.8 mV below
TRIM = 34
RESIDUALS_MV = (0.3, -0.8)
SHIFT_MV = 2 * STEP_MV


def split(one):
    return "1.2" if one else "-1.2"


def decision_line(boost, kind, dac, aim_mv, vla_mv, la_mv, splits):
    return (f"decision c{boost} {kind} dac {dac} aim_mv {aim_mv:.5f} vla_mv {vla_mv:.5f} "
            f"la_mv {la_mv:.3f} s0 {splits[0]} s1 {splits[1]}")


def bench_log(flips=FLIPS_MV, boosts=(0, 7), la_gain=30.0, la_zero=2.5):
    """Log of the offset deck for a DAC and two slicers with known flips."""
    def vla(code):
        return BASE_MV + STEP_MV * code

    lines = []
    for boost in boosts:
        lines += [f"ctle_dc_gain_c{boost} = {1.6 if boost == 0 else 0.27}",
                  f"dac_up_c{boost}_mv = {vla(63) - vla(32):.4f}",
                  f"dac_down_c{boost}_mv = {vla(32) - vla(0):.4f}"]

        # search on each slicer in turn, far steps decided from the LA output at DC as the deck does;
        # the second search logs its steps only from where it leaves the first's codes
        seen = []
        found = []
        for slicer in range(2):
            code = 0
            same = slicer == 1
            for bit in range(5, -1, -1):
                trial = code + 2 ** bit
                level = vla(trial)
                la = la_gain * (level - la_zero)
                ones = [level > flip for flip in flips]
                if bit > 2 and abs(la) > 100:
                    splits = ("-", "-")
                    ones = [la > 0] * 2
                else:
                    splits = tuple(split(one) for one in ones)
                if not same:
                    lines.append(decision_line(boost, "search", trial, 0, level, la, splits))
                    seen.append((level, ones))
                same = same and ones[0] == ones[1]
                if not ones[slicer]:
                    code = trial
            found.append(code)
        code = (found[0] + found[1] + 1) // 2
        idle = vla(code)
        lines += [f"trim_c{boost} = {code}", f"idle_c{boost}_mv = {idle:.5f}",
                  f"shift_c{boost}_mv = {idle - vla(32):.5f}"]

        # bisection of the wider bracket on the line, from the search's own decisions
        brackets = [[max(level for level, ones in seen if not ones[slicer]) - idle,
                     min(level for level, ones in seen if ones[slicer]) - idle]
                    for slicer in range(2)]
        for _ in range(12):
            widths = [high - low for low, high in brackets]
            if max(widths) <= 0.24:
                break
            pick = 1 if widths[1] > widths[0] else 0
            target = sum(brackets[pick]) / 2
            need1 = pick == 1 or (widths[1] > 0.24 and brackets[1][0] < target < brackets[1][1])
            ones = [target + idle > flip for flip in flips]
            splits = (split(ones[0]), split(ones[1]) if need1 else "-")
            lines.append(decision_line(boost, "probe", code, target, target + idle,
                                       la_gain * (target + idle - la_zero), splits))
            for slicer, one in enumerate(ones):
                if slicer == 1 and not need1:
                    continue
                brackets[slicer][1 if one else 0] = target
    return "\n".join(lines) + "\n"


def write_run(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def test_known_residuals(tmp_path):
    print("DAC steps of 1.7 mV, d0 and d1 flipping 0.3 mV above and 0.8 mV below trim 34")
    codes = offset_trim.read_run(write_run(tmp_path, bench_log()))
    for boost in (0, 7):
        for found, expected in zip(codes[boost]["residuals_mv"], RESIDUALS_MV):
            assert found == pytest.approx(expected, abs=offset_trim.RESOLUTION_MV / 2)
        assert max(codes[boost]["widths_mv"]) <= offset_trim.RESOLUTION_MV
        assert codes[boost]["shift_mv"] == pytest.approx(SHIFT_MV)


def test_known_offset_before_trim(tmp_path):
    codes = offset_trim.read_run(write_run(tmp_path, bench_log()))
    result = offset_trim.summarise(codes)
    # the flips' mean is 3.15 mV above the code-32 input: a -3.15 mV source
    assert result["pretrim_code"] == 0
    assert result["pretrim_mv"] == pytest.approx(-3.15, abs=offset_trim.RESOLUTION_MV / 2)


@pytest.mark.parametrize("flips", [(3.1, 2.0), (2.0, 3.1)])
def test_trim_between_the_slicers(flips):
    print("d0 and d1 stop at codes 34 and 33, in either order; the trim is 34")
    text = bench_log(flips=flips)
    decisions = offset_trim.parse_decisions(text)
    assert offset_trim.replay_search(decisions[0]) == TRIM


@pytest.mark.parametrize("flips", [(3.1, -0.3), (-0.3, 3.1)])
def test_trim_centres_a_wide_spread(tmp_path, flips):
    print("flips 3.4 mV apart stop at codes 34 and 32; the trim is 33, 2.0 and -1.4 mV from them")
    codes = offset_trim.read_run(write_run(tmp_path, bench_log(flips=flips)))
    assert offset_trim.replay_search(offset_trim.parse_decisions(bench_log(flips=flips))[0]) == 33
    residuals = sorted(codes[0]["residuals_mv"])
    assert residuals[0] == pytest.approx(-1.4, abs=offset_trim.RESOLUTION_MV / 2)
    assert residuals[1] == pytest.approx(2.0, abs=offset_trim.RESOLUTION_MV / 2)


def test_centre_rounds_up():
    assert offset_trim.centre(32, 34) == 33
    assert offset_trim.centre(33, 34) == 34
    assert offset_trim.centre(34, 33) == 34


def test_slicers_not_swapped(tmp_path):
    codes = offset_trim.read_run(write_run(tmp_path, bench_log(flips=(2.0, 3.1))))
    residuals = codes[0]["residuals_mv"]
    assert residuals[0] == pytest.approx(-0.8, abs=offset_trim.RESOLUTION_MV / 2)
    assert residuals[1] == pytest.approx(0.3, abs=offset_trim.RESOLUTION_MV / 2)


def test_printed_trim_checked(tmp_path):
    text = bench_log().replace(f"trim_c7 = {TRIM}", f"trim_c7 = {TRIM + 1}")
    with pytest.raises(spice.SpiceError, match="trim"):
        offset_trim.read_run(write_run(tmp_path, text))


def test_search_out_of_order_fails(tmp_path):
    lines = bench_log().splitlines()
    search = [index for index, line in enumerate(lines) if " search " in line][:2]
    lines[search[0]], lines[search[1]] = lines[search[1]], lines[search[0]]
    with pytest.raises(spice.SpiceError, match="search tried"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


def search_lines(text, boost=0):
    return [line for line in text.splitlines() if line.startswith(f"decision c{boost} search")]


@pytest.mark.parametrize("flips, logged, trim", [((3.1, 3.0), 6, 34), ((3.1, 2.0), 7, 34),
                                                 ((2.0, 3.1), 7, 34), ((3.1, -0.3), 7, 33),
                                                 ((-0.3, 3.1), 7, 33), ((3.1, -5.0), 11, 32)])
def test_second_search_logs_only_after_it_parts(flips, logged, trim):
    print("d1's search is on d0's codes until they part: none, one or five steps of its own")
    text = bench_log(flips=flips)
    assert len(search_lines(text)) == logged
    assert offset_trim.replay_search(offset_trim.parse_decisions(text)[0]) == trim


def test_second_search_step_missing_fails(tmp_path):
    lines = bench_log().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("decision c0 search"))
    del lines[last]
    with pytest.raises(spice.SpiceError, match="logged no step for DAC code 33"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


def test_second_search_repeating_the_first_fails(tmp_path):
    print("a log with d1's whole search again, as on its own codes, is one the deck no longer "
          "writes")
    lines = bench_log().splitlines()
    search = [index for index, line in enumerate(lines) if line.startswith("decision c0 search")]
    again = [lines[index] for index in search[:4]]
    lines[search[6]:search[6]] = again
    with pytest.raises(spice.SpiceError, match="search tried DAC code 32 where 33 was due"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


def test_second_search_extra_step_fails(tmp_path):
    lines = bench_log().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("decision c0 search"))
    lines.insert(last + 1, lines[last])
    with pytest.raises(spice.SpiceError, match="1 search steps after the second search ended"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


def replace_last_probe(text, old, new):
    lines = text.splitlines()
    index = max(number for number, line in enumerate(lines) if " probe " in line)
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new)
    return "\n".join(lines) + "\n"


def test_undecided_slicer_fails(tmp_path):
    lines = bench_log().splitlines()
    index = max(number for number, line in enumerate(lines) if " probe " in line)
    words = lines[index].split()
    words[12] = "0.0004"
    lines[index] = " ".join(words)
    with pytest.raises(spice.SpiceError, match="undecided"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


def test_dc_decision_near_zero_fails(tmp_path):
    lines = bench_log().splitlines()
    index = next(number for number, line in enumerate(lines) if " s0 - s1 -" in line)
    words = lines[index].split()
    words[10] = "40.0"
    lines[index] = " ".join(words)
    with pytest.raises(spice.SpiceError, match="no d0 decision"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


def test_non_monotonic_decisions_fail(tmp_path):
    # a probe 1.5 mV below the trim deciding one for d0
    extra = decision_line(0, "probe", TRIM, -1.5, BASE_MV + STEP_MV * TRIM - 1.5, -60.0,
                          ("1.2", "-"))
    with pytest.raises(spice.SpiceError, match="not monotonic"):
        offset_trim.read_run(write_run(tmp_path, bench_log() + extra + "\n"))


def test_wide_bracket_fails(tmp_path):
    lines = [line for line in bench_log().splitlines() if not line.startswith("decision c7 probe")]
    with pytest.raises(spice.SpiceError, match="bracketed"):
        offset_trim.read_run(write_run(tmp_path, "\n".join(lines)))


@pytest.mark.parametrize("old, new", [("dac 34 ", "dac 3x "), ("vla_mv", "vla"),
                                      ("s1 ", "s1 1.2 ")])
def test_garbled_decision_fails(tmp_path, old, new):
    text = replace_last_probe(bench_log(), old, new)
    with pytest.raises(spice.SpiceError, match="garbled"):
        offset_trim.read_run(write_run(tmp_path, text))


def test_missing_code_fails(tmp_path):
    text = "\n".join(line for line in bench_log().splitlines()
                     if not line.startswith("decision c7"))
    with pytest.raises(spice.SpiceError, match="boost code 7"):
        offset_trim.read_run(write_run(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        offset_trim.read_run(tmp_path)


def test_missing_figure_fails(tmp_path):
    text = "\n".join(line for line in bench_log().splitlines() if not line.startswith("idle_c0"))
    with pytest.raises(spice.SpiceError, match="idle_c0_mv"):
        offset_trim.read_run(write_run(tmp_path, text))


def test_main_exit_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, bench_log())))
    assert offset_trim.main() == 0
    found = spice.figures(capsys.readouterr().out)
    assert found["residual_mv"] == pytest.approx(0.8, abs=offset_trim.RESOLUTION_MV / 2)
    assert found["residual_d0_c7_mv"] == pytest.approx(0.3, abs=offset_trim.RESOLUTION_MV / 2)
    (tmp_path / "run.log").write_text("dac_up_c0_mv = 62\n")
    assert offset_trim.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert offset_trim.main() == 2


def test_pretrim_sign_and_ratio_side():
    # trim 12 mV up and both slicers flip 1 mV above it: a -13 mV source at the LA input
    offset = offset_trim.pretrim([1.0, 1.0], 12.0)
    assert offset == pytest.approx(-13.0)
    assert offset_trim.over_range(offset, up_mv=62.0, down_mv=64.0) == pytest.approx(-13.0 / 62.0)
    assert offset_trim.over_range(13.0, up_mv=62.0, down_mv=64.0) == pytest.approx(13.0 / 64.0)


def code(gain, residuals, shift=0.0):
    return {"gain": gain, "up_mv": 60.0, "down_mv": 64.0, "shift_mv": shift,
            "residuals_mv": residuals}


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_summary_picks_worst_and_highest_gain(order):
    values = {0: code(1.4, [0.5, -1.8], shift=-20.0), 7: code(0.25, [1.2, 0.3], shift=5.0)}
    result = offset_trim.summarise({key: values[key] for key in order})
    assert result["residual_mv"] == pytest.approx(1.8)
    assert result["pretrim_code"] == 0
    assert result["pretrim_mv"] == pytest.approx(20.65)
    assert result["pretrim_over_range"] == pytest.approx(20.65 / 64.0)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_summary_worst_in_second_code(order):
    values = {0: code(1.4, [0.5, 0.2]), 7: code(0.25, [-2.5, 0.3])}
    result = offset_trim.summarise({key: values[key] for key in order})
    assert result["residual_mv"] == pytest.approx(2.5)
