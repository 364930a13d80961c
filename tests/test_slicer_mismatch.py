"""Slicer mismatch runs of the model bench: header copy, deck, offsets and sigma"""

import pathlib
import types

import numpy as np
import pytest

from benches import measure, slicer_mismatch, spice
from benches import slicer_offset as post

CASES = pathlib.Path(__file__).parent / "cases"
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* tt
.lib {KIT}/cornerMOSlv.lib mos_tt
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ
.lib {KIT}/cornerCAP.lib cap_typ
.lib {KIT}/cornerHBT.lib hbt_typ
.lib {KIT}/cornerDIO.lib dio_tt
.include {KIT}/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
"""


def test_mismatch_header_of_the_typical_corner():
    print("five sections take their mismatch twin, the diodes keep theirs, the seed is the sample's")
    lines = slicer_mismatch.mismatch_header(HEADER, 7).splitlines()
    assert lines[1] == f".lib {KIT}/cornerMOSlv.lib mos_tt_mismatch"
    assert lines[2] == f".lib {KIT}/cornerMOShv.lib mos_tt_mismatch"
    assert lines[3] == f".lib {KIT}/cornerRES.lib res_typ_mismatch"
    assert lines[4] == f".lib {KIT}/cornerCAP.lib cap_typ_mismatch"
    assert lines[5] == f".lib {KIT}/cornerHBT.lib hbt_typ_mismatch"
    assert lines[6] == f".lib {KIT}/cornerDIO.lib dio_tt"
    assert lines[8] == ".option seed=7"
    assert lines[9:] == [".temp 27", ".param vdd=1.2"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(f".lib {KIT}/cornerMOShv.lib mos_tt\n", ""),
    lambda text: text + f".lib {KIT}/cornerRES.lib res_typ\n",
    lambda text: text.replace("mos_tt\n", "mos_tt_mismatch\n", 1),
    lambda text: text.replace(".option seed=1 \n", ""),
    lambda text: text + ".option seed=2\n",
    lambda text: "",
])
def test_mismatch_header_needs_the_lines_it_replaces(change):
    with pytest.raises(measure.MeasureError):
        slicer_mismatch.mismatch_header(change(HEADER), 1)


def test_mismatch_header_needs_a_sample_seed():
    for seed in (0, -3, 1.5):
        with pytest.raises(measure.MeasureError):
            slicer_mismatch.mismatch_header(HEADER, seed)


def test_decks_hold_the_slicer_deck_behind_each_seed_header(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("* cells\n")
    corner = types.SimpleNamespace(header=header, netlist=netlist)
    decks = slicer_mismatch.write_decks(corner, tmp_path / "runs", seeds=[3, 4])
    print("one deck a seed, its title first, then its header copy, the cells and the bench deck")
    assert [deck.name for deck in decks] == ["slicer_offset_3.sp", "slicer_offset_4.sp"]
    lines = decks[1].read_text().splitlines()
    assert lines[0] == "slicer input offset with mismatch, seed 4"
    assert lines[1] == f".include {tmp_path / 'runs' / 'header_mismatch_4.spice'}"
    assert lines[2] == f".include {netlist}"
    assert ".option seed=4" in (tmp_path / "runs" / "header_mismatch_4.spice").read_text()
    assert lines[3:] == slicer_mismatch.DECK.read_text().splitlines()[1:]

    header.write_text(HEADER.replace("hbt_typ", "hbt_typ_mismatch"))
    with pytest.raises(measure.MeasureError):
        slicer_mismatch.write_decks(corner, tmp_path / "again", seeds=[1])


def test_deck_body_refuses_a_deck_without_title_or_with_includes():
    for text in ("", ".param vcm = 0.9\n.end\n", "title\n.include x.sp\n.end\n", "title\nr1 a 0 1\n"):
        with pytest.raises(measure.MeasureError):
            slicer_mismatch.deck_body(text)


def probes_of(text):
    return post.parse_probes(text)


def test_sample_with_every_probe_decided_reads_as_the_post_script():
    probes = [(-100, -1.2), (100, 1.2), (0, 1.1), (-50, -1.1), (-25, 1.0), (-37.5, -1.0),
              (-31.25, 1.0), (-34.375, 1.0), (-35.9375, 1.0), (-36.71875, -1.0),
              (-36.328125, -1.0), (-36.1328125, 1.0), (-36.23046875, 1.0), (-36.279296875, 1.0)]
    print("flip between -36.328 and -36.279 mV: offset +36.304 mV at the slicer's input")
    value, dropped = slicer_mismatch.sample_offset_mv(probes)
    assert value == pytest.approx(36.3037, abs=1e-3)
    assert dropped == 0
    assert value == post.offset_mv(probes)


def test_sample_at_ss_drops_the_undecided_probe_beside_the_flip():
    probes = probes_of((CASES / "slicer_probes_ss_seed3.log").read_text())
    print("probe at 10.2538 mV left 0.28 mV across the StrongARM; the decided probes bracket "
          "the flip between 10.1562 and 10.3026 mV")
    with pytest.raises(spice.SpiceError):
        post.offset_mv(probes)
    value, dropped = slicer_mismatch.sample_offset_mv(probes)
    assert value == pytest.approx(-10.2294, abs=1e-3)
    assert dropped == 1


def test_undecided_probe_away_from_the_flip_fails():
    probes = probes_of((CASES / "slicer_probes_ss_seed3.log").read_text())
    far = [(vid, 0.0 if vid == 12.5 else split) for vid, split in probes]
    with pytest.raises(spice.SpiceError):
        slicer_mismatch.sample_offset_mv(far)
    wide = [(vid, split) for vid, split in probes if vid not in (10.1562, 10.3026, 10.3515)]
    with pytest.raises(spice.SpiceError):
        slicer_mismatch.sample_offset_mv(wide)
    with pytest.raises(spice.SpiceError):
        slicer_mismatch.sample_offset_mv(probes_of("probe vid_mv 10 split\n"))


@pytest.mark.parametrize("high, passes", [(10.48, True), (10.52, False)])
def test_bracket_around_a_dropped_probe_is_held_to_half_a_mv(high, passes):
    print(f"decided probes at 10 and {high} mV with an undecided one between: "
          f"{'taken' if passes else 'refused'} against the 0.5 mV bracket")
    middle = (10.0 + high) / 2
    probes = [(-100.0, -1.1), (100.0, 1.1), (0.0, -1.1), (10.0, -1.0), (middle, 0.0),
              (high, 1.0)]
    if passes:
        value, dropped = slicer_mismatch.sample_offset_mv(probes)
        assert value == pytest.approx(-10.24)
        assert dropped == 1
    else:
        with pytest.raises(spice.SpiceError):
            slicer_mismatch.sample_offset_mv(probes)


def test_sigma_is_the_sample_deviation():
    print("offsets 1 and 3 mV: sigma sqrt(2) mV with n - 1, as signoff's statistic takes it")
    assert slicer_mismatch.sigma_mv([1.0, 3.0]) == pytest.approx(np.sqrt(2))
    assert slicer_mismatch.sigma_mv([3.0, 1.0]) == pytest.approx(np.sqrt(2))
    for offsets in ([], [2.0], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(measure.MeasureError):
            slicer_mismatch.sigma_mv(offsets)
