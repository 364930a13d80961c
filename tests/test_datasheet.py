"""Datasheet generator: figures, sweep files, tables and the bathtub widths"""

import argparse
import pathlib
import shutil

import pytest

from benches import sweeps
from benches.corner_env import ROOT
from doc import datasheet

CASES = ROOT / "tests" / "cases" / "datasheet"


def spec(**keys):
    return {"name": "row", "figure": "bench.figure", "about": "a row", **keys}


def test_values_of_a_known_file():
    values = datasheet.read_values(CASES / "values_lane.csv")
    print(f"{len(values)} figures")
    assert values[("la_peaking", "ff")] == (1.6, "ff", "dB")
    assert values[("offset_residual", "ss")] == (1.7, "ss, worst of 20 samples", "mV")
    assert values[("ber_estimate", "ff")][0] == -161.0
    assert len(values) == 16


@pytest.mark.parametrize("text", [
    "",
    "row,corner,value,unit,netlist\nla_gain,tt,27,dB,schematic\n",
    "row,where,value,unit,netlist\nla_gain,tt,27,dB\n",
    "row,where,value,unit,netlist\nla_gain,tt,abc,dB,schematic\n",
    "row,where,value,unit,netlist\nla_gain,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\nla_gain,sf,27,dB,schematic\n",
    "row,where,value,unit,netlist\nla_gain,tt,27,dB,schematic\nla_gain,tt,28,dB,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_limit_text():
    assert datasheet.limit_text(spec(min=12, unit="dB")) == "at least 12 dB"
    assert datasheet.limit_text(spec(max=1.5, unit="dB")) == "at most 1.5 dB"
    assert datasheet.limit_text(spec(min=-0.75, max=0.75)) == "-0.75 to 0.75"
    assert datasheet.limit_text(spec(unit="mV")) == "reported"


@pytest.mark.parametrize("figures", [{"tt": 0.3, "ss": 0.2, "ff": 1.6},
                                     {"ff": 1.6, "ss": 0.2, "tt": 0.3}])
def test_row_not_met_at_one_corner_in_either_order(figures):
    status = datasheet.row_status(spec(max=1.5), figures, None)
    print(status)
    assert status == "**not met at ff**"


def test_row_status_at_the_limit_and_beyond_it():
    assert datasheet.row_status(spec(max=1.5), {"tt": 1.5}, None) == "met"
    assert datasheet.row_status(spec(min=12), {"tt": 11.99}, None) == "**not met at tt**"
    assert datasheet.row_status(spec(min=-12), {"tt": -12.5}, None) == "**not met at tt**"
    assert datasheet.row_status(spec(max=-12), {"tt": -11.5}, None) == "**not met at tt**"


def test_row_status_pending_stretch_and_no_figure():
    assert datasheet.row_status(spec(max=8), {"tt": None}, "not built yet") == \
        "**pending**: no figure at tt (not built yet)"
    assert datasheet.row_status(spec(max=8), {"tt": 1.0}, "not built yet") == \
        "met, still on the pending list (not built yet)"
    assert datasheet.row_status(spec(max=-12, stretch=True), {"tt": -11.0}, None) == \
        "**stretch, not met at tt**"
    assert datasheet.row_status(spec(), {"tt": 14.6}, None) == "reported"


def test_pending_keys_match_by_configuration_and_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nlane:spec:pi_step_excess  not built yet\n"
                    "la*:spec:flow_*   no flow\nmake_targets  not yet\n")
    pending = datasheet.read_pending(path)
    assert datasheet.pending_reason(pending, "lane", "pi_step_excess") == "not built yet"
    assert datasheet.pending_reason(pending, "lane", "flow_hold_slack") == "no flow"
    assert datasheet.pending_reason(pending, "la", "pi_step_excess") is None
    assert datasheet.pending_reason(pending, "lane", "make_targets") is None


def test_results_rows_of_the_lane_configuration():
    corners, specs = datasheet.load_config(ROOT / "signoff" / "lane.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ss", "ff", "ss_cold"]
    pending = {"lane:spec:pi_step_excess": "not built yet"}
    rows = datasheet.results_rows("lane", ["tt", "ss", "ff"], specs,
                                  datasheet.read_values(CASES / "values_lane.csv"), pending)
    by_name = {spec["name"]: row for spec, row in zip(specs, rows)}
    print(by_name["la_peaking"])
    assert by_name["la_peaking"][1:] == ["at most 1.5 dB", "0.3", "0.2", "1.6", "extracted",
                                         "la", "**not met at ff**"]
    assert by_name["ctle_boost_high"][-1] == "met"
    assert by_name["offset_residual"][2] == "1.5 (worst of 20 samples)"
    assert by_name["ber_estimate"][-1] == "**stretch, not met at ss**"
    assert by_name["prbs_short"][2:5] == ["0", "", ""]
    assert by_name["pi_step_excess"][-1].startswith("**pending**: no figure at tt, ss, ff")
    assert by_name["la_gain"][-1] == "**no figure at tt, ss, ff**"


def test_results_fail_on_a_row_the_configuration_lacks():
    _, specs = datasheet.load_config(ROOT / "signoff" / "la.toml")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_rows("la", ["tt", "ss", "ff"], specs,
                               datasheet.read_values(CASES / "values_lane.csv"), {})


def test_results_fail_on_a_row_with_no_source():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_rows("la", ["tt"], [spec(name="new_row")], {}, {})


def test_sweep_file_round_trip(tmp_path):
    line = sweeps.generated_line("sweeps-model", "make sweeps-model", ["abc1234", "abc1234"])
    assert line == "generated by make sweeps-model (make sweeps-model) on commit abc1234; do not edit"
    path = sweeps.write(tmp_path / "a.csv", [line, "corner tt"], ("a", "b"), [(1, "x"), (2, "y")])
    comments, rows = sweeps.read(path, ("a", "b"))
    assert comments == [line, "corner tt"]
    assert rows == [{"a": "1", "b": "x"}, {"a": "2", "b": "y"}]
    assert datasheet.command_of(comments) == ("make sweeps-model", "abc1234")


@pytest.mark.parametrize("text", [
    "corner,channel,ppm,seed,locked,train_us,boost,status\ntt,long,200,1,1,41.4,4,ok\n",
    "# generated by make x (make x) on commit a; do not edit\n"
    "corner,channel,ppm,seed,locked,train_us,status\ntt,long,200,1,1,41.4,ok\n",
    "# generated by make x (make x) on commit a; do not edit\n"
    "corner,channel,ppm,seed,locked,train_us,boost,status\ntt,long,200,1,1,41.4,ok\n",
    "# generated by make x (make x) on commit a; do not edit\n"
    "corner,channel,ppm,seed,locked,train_us,boost,status\ntt,long,200,1,1,fast,4,ok\n",
    "# generated by make x (make x) on commit a; do not edit\n"
    "corner,channel,ppm,seed,locked,train_us,boost,status\ntt,long,200,1,1,,4,ok\n",
    "# generated by make x (make x) on commit a; do not edit\n"
    "corner,channel,ppm,seed,locked,train_us,boost,status\ntt,long,200,1,1,41.4,4,\n",
    "# generated by make x (make x) on commit a; do not edit\n"
    "corner,channel,ppm,seed,locked,train_us,boost,status\n",
    "# corner tt\ncorner,channel,ppm,seed,locked,train_us,boost,status\n"
    "tt,long,200,1,1,41.4,4,ok\n",
])
def test_garbled_sweep_file_fails(tmp_path, text):
    path = tmp_path / "training_seeds.csv"
    path.write_text(text)
    with pytest.raises(sweeps.SweepError):
        datasheet.read_sweep(path, "training_seeds")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        datasheet.read_sweep(tmp_path / "eyes.csv", "eyes")


def test_failed_sweep_row_may_leave_its_figures_out():
    _, rows = datasheet.read_sweep(CASES / "training_seeds.csv", "training_seeds")
    assert rows[3]["train_us"] is None and not rows[3]["ok"]
    assert rows[0]["train_us"] == 41.42 and rows[0]["ppm"] == 200 and rows[0]["ok"]


def test_error_free_span_known():
    print("errors 9 0 0 0 0 2 30 at -12 to 12 codes: error free from -8 to 4")
    offsets = [-12, -8, -4, 0, 4, 8, 12]
    assert datasheet.error_free_span(offsets, [9, 0, 0, 0, 0, 2, 30]) == (-8, 4)
    assert datasheet.error_free_span(offsets[::-1], [9, 0, 0, 0, 0, 2, 30][::-1]) == (-8, 4)
    assert datasheet.error_free_span(offsets, [1] * 7) is None


@pytest.mark.parametrize("errors, span", [([0, 1, 0, 0, 0, 1, 0], (-4, 4)),
                                          ([0, 0, 0, 1, 0, 0, 1], (-12, -4)),
                                          ([1, 0, 0, 1, 0, 0, 0], (4, 12)),
                                          ([0, None, 0, 0, 0, 0, 1], (-4, 8))])
def test_error_free_span_takes_the_widest_run(errors, span):
    assert datasheet.error_free_span([-12, -8, -4, 0, 4, 8, 12], errors) == span


def test_error_free_span_fails_on_a_repeated_or_unmatched_offset():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.error_free_span([0, 4, 4], [0, 0, 0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.error_free_span([0, 4], [0])


def test_transistor_bathtub_of_the_case():
    _, rows = datasheet.read_sweep(CASES / "bathtub_transistor.csv", "bathtub_transistor")
    summary = {item["corner"]: item for item in datasheet.transistor_bathtub(rows)}
    print(summary)
    assert summary["tt"]["span"] == (-8, 4)
    assert summary["tt"]["width_ui"] == pytest.approx(12 / 32)
    assert summary["ss"]["span"] == (0, 8)
    assert summary["ss"]["width_ui"] == pytest.approx(0.25)
    assert summary["ss"]["failed"] == ["-4: ngspice stopped: time step too small"]


def offset_row(sample, pretrim, residual, status="ok"):
    return {"sample": sample, "pretrim_mv": pretrim, "residual_mv": residual, "status": status,
            "ok": status == "ok"}


@pytest.mark.parametrize("order", [1, -1])
def test_offset_summary_takes_the_largest_magnitude_in_either_order(order):
    rows = [offset_row(1, 10.0, 0.5), offset_row(2, -10.0, -2.5), offset_row(3, 4.0, 1.0),
            offset_row(4, None, None, "ngspice error")][::order]
    item = datasheet.offset_summary(rows)
    assert item["worst_residual"] == 2.5 and item["worst_sample"] == 2
    assert item["pretrim_mean"] == pytest.approx(4 / 3)
    assert item["pretrim_sigma"] == pytest.approx(10.26, abs=0.01)
    assert item["over"] == 1 and item["done"] == 3 and item["samples"] == 4
    assert item["failed"] == ["4: ngspice error"]


def test_offset_summary_needs_finished_samples():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_summary([offset_row(1, 1.0, 0.1), offset_row(2, None, None, "error")])


@pytest.mark.parametrize("order", [1, -1])
def test_training_summary_in_either_order(order):
    _, rows = datasheet.read_sweep(CASES / "training_seeds.csv", "training_seeds")
    summary = {(item["channel"], item["ppm"]): item
               for item in datasheet.training_summary(rows[::order])}
    plus, minus = summary[("long", 200)], summary[("long", -200)]
    assert (plus["least"], plus["median"], plus["greatest"]) == (40.1, 41.42, 43.5)
    assert plus["slowest_seed"] == 2 and plus["boosts"] == [4, 5] and plus["locked"] == 3
    assert minus["runs"] == 2 and minus["locked"] == 1
    assert minus["failed"] == ["seed 1: no PRBS lock within 150 us"]


def test_model_bathtub_width_of_the_case():
    print("-11 to -21 between -0.25 and 0, -16 to -1 between 0.25 and 0.5: "
          "edges -0.225 and 0.3167 UI at 1e-12")
    _, rows = datasheet.read_sweep(CASES / "bathtub_model.csv", "bathtub_model")
    _, _, width = datasheet.model_bathtubs(rows[::-1])[("tt", "long")]
    assert width == pytest.approx(0.225 + 0.31667, abs=1e-4)


def test_prbs31_and_live_summaries():
    _, rows = datasheet.read_sweep(CASES / "prbs31_long_tt.csv", "prbs31_long_tt")
    item = datasheet.prbs31_summary(rows)
    assert (item["pieces"], item["done"], item["bits"], item["errors"]) == (3, 2, 4096, 1)
    _, rows = datasheet.read_sweep(CASES / "lane_live_long_tt.csv", "lane_live")
    item = datasheet.live_summary(rows)
    assert item["pid"] == (29, 31) and item["errors"] == 3 and item["words_with_errors"] == 1


def test_pins_of_the_lane():
    pins = datasheet.subckt_pins(ROOT / "spice" / "lane_rx.sp")
    rows = datasheet.pin_rows(pins)
    assert rows[0][0] == "rxp, rxn" and len(pins) == 50
    swapped = pins[:]
    swapped[0], swapped[1] = swapped[1], swapped[0]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_rows(swapped)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pin_rows(pins[:-1])


def inputs(tmp_path):
    """A full set of inputs from the cases, with blank PNG files for the plots."""
    sweeps_folder, plots = tmp_path / "sweeps", tmp_path / "plots"
    sweeps_folder.mkdir()
    plots.mkdir()
    for path in CASES.glob("*.csv"):
        if not path.name.startswith("values"):
            shutil.copy(path, sweeps_folder / path.name)
    for name in datasheet.PLOTS:
        (plots / name).write_bytes(b"")
    return argparse.Namespace(
        run="clean-clone CI run of abc1234", values=str(CASES / "values_lane.csv"),
        la_values=str(CASES / "values_la.csv"), lane_config=str(ROOT / "signoff" / "lane.toml"),
        la_config=str(ROOT / "signoff" / "la.toml"), pending=str(ROOT / "signoff" / "pending"),
        netlist=str(ROOT / "spice" / "lane_rx.sp"), sweeps=str(sweeps_folder), plots=str(plots),
        out=str(tmp_path / "out" / "datasheet.md"))


def test_crossed_status_names_the_cause_of_a_known_failure():
    failed = ("failed: printed no errors, bits; model.eye.MeasureError: the start-up code does "
              "not stand still over the three edges before the first step")
    assert datasheet.crossed_status(failed) == "fails: the interpolator does not start"
    assert datasheet.crossed_status("ok") == "ok"
    other = "failed: printed no errors; the run timed out"
    assert datasheet.crossed_status(other) == other


def test_conditions_say_that_the_lane_fails_at_ss_cold():
    corners = [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
               {"name": "ss", "process": "ss", "vdd": 1.14, "temp": 105}]
    text = "\n".join(datasheet.conditions_lines(corners))
    assert ("You must run the lane within the conditions below. The lane fails at ss_cold "
            "(ss, 1.14 V, 0 C), because the interpolator does not start there "
            "(signoff/pending).") in text


def test_datasheet_of_the_cases(tmp_path):
    args = inputs(tmp_path)
    text = datasheet.build(args).read_text()
    print(text[:400])
    assert text.startswith("# flatgain_rx datasheet\n\n*Generated by `make datasheet`")
    assert "clean-clone CI run of abc1234" in text
    assert "| tt | -12 to 12 | 256 | -8 to 4 | 0.375 |" in text
    assert "| tt | long | 4 | 31 | -21 | 0.5 | 0.5417 |" in text
    assert "| tt | long | +200 | 3 | 3 | 40.100 | 41.420 | 43.500 (seed 2) | 4, 5 |" in text
    assert "tt short: the job did not finish" in text
    assert "../plots/la_layout.png" in text
    for name in datasheet.DRAWN:
        assert (tmp_path / "out" / name).stat().st_size > 1000


@pytest.mark.parametrize("remove", ["sweeps/eyes.csv", "plots/la_eye_short_ss.png"])
def test_datasheet_lists_a_missing_input(tmp_path, remove):
    args = inputs(tmp_path)
    (tmp_path / remove).unlink()
    with pytest.raises(datasheet.DatasheetError, match=pathlib.Path(remove).name):
        datasheet.build(args)
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_datasheet_without_live_runs(tmp_path):
    args = inputs(tmp_path)
    (tmp_path / "sweeps" / "lane_live_long_tt.csv").unlink()
    assert "No run of the transistor lane with the RTL" in datasheet.build(args).read_text()


def test_datasheet_needs_the_run(tmp_path):
    args = inputs(tmp_path)
    args.run = " "
    with pytest.raises(datasheet.DatasheetError, match="RUN"):
        datasheet.build(args)


def test_datasheet_fails_on_a_garbled_sweep(tmp_path):
    args = inputs(tmp_path)
    (tmp_path / "sweeps" / "offset_tt.csv").write_text("sample,pretrim_mv\n1,2\n")
    with pytest.raises(sweeps.SweepError):
        datasheet.build(args)


def test_mismatch_samples_give_the_worst_against_the_limit(tmp_path):
    path = tmp_path / "values.csv"
    for values in ([0.9, 1.7, 1.2], [1.7, 1.2, 0.9]):
        rows = "".join(f"offset_residual,ss sample {index + 1},{value},mV,schematic\n"
                       for index, value in enumerate(values))
        path.write_text("row,where,value,unit,netlist\n" + rows)
        found = datasheet.read_values(path)[("offset_residual", "ss")]
        print(f"samples {values}: {found}")
        assert sorted(found[0]) == [0.9, 1.2, 1.7]
        assert datasheet.worst_sample(spec(max=2), found[0]) == 1.7
        assert datasheet.worst_sample(spec(min=0.5), found[0]) == 0.9


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\noffset_residual,ss sample x,1.2,mV,schematic\n",
    "row,where,value,unit,netlist\noffset_residual,ss,1.2,mV,schematic\n"
    "offset_residual,ss sample 1,1.3,mV,schematic\n",
])
def test_garbled_samples_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_samples_of_a_row_with_no_limit_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_sample(spec(), [1.0, 2.0])


def test_three_sigma_band_gives_its_edge_nearer_a_limit(tmp_path):
    path = tmp_path / "values.csv"
    for edges in ([-0.46, 0.42], [0.42, -0.46], [-0.3, 0.6]):
        rows = "".join(f'offset_dac_cover,"tt, 3sigma of 20 samples",{edge},,schematic\n'
                       for edge in edges)
        path.write_text("row,where,value,unit,netlist\n" + rows)
        found = datasheet.read_values(path)[("offset_dac_cover", "tt")]
        worst = datasheet.worst_sample(spec(min=-0.75, max=0.75), found[0])
        print(f"band {edges}: worst {worst}")
        assert worst == (0.6 if 0.6 in edges else -0.46)


def test_three_sigma_band_of_three_lines_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f'offset_dac_cover,"tt, 3sigma of 20 samples",{edge},,schematic\n'
        for edge in (-0.4, 0.4, 0.1)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_command_of_a_smaller_run():
    command, commit = datasheet.command_of([
        "generated by python3 -m benches.sweep_lane --parts eyes, a trial smaller than make "
        "sweeps-lane, on commit 09bd030; do not edit"])
    print(command, commit)
    assert command == ("python3 -m benches.sweep_lane --parts eyes (a trial smaller than make "
                       "sweeps-lane)")
    assert commit == "09bd030"
    with pytest.raises(sweeps.SweepError):
        datasheet.command_of(["generated by something, on commit 09bd030; do not edit"])


def test_command_of_a_lane_live_record():
    command, commit = datasheet.command_of([
        "generated by make lane-live CHANNEL=long CORNER=tt PPM=0 WORDS=64 on commit 71dc64b at "
        "corner tt; do not edit"])
    print(command, commit)
    assert (command, commit) == ("make lane-live CHANNEL=long CORNER=tt PPM=0 WORDS=64", "71dc64b")
