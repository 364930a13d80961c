"""Corner run: block runs, training on the model and the transistor lane"""

import json
import multiprocessing
import sys

import numpy as np

from benches import bench, frontend, lane, measure, pi_step, pi_turn, slicer_mismatch, spice
from benches.corner_env import Corner
from channel import prbs
from model import bitwise, link, params, statistical

MODES = {"model": None, "lane": "long", "lane_short": "short"}
PPM = 200.0
CODES = 64
BATHTUB_PHASES_UI = np.arange(-48, 49) / 64
BATHTUB_LEVEL = -12.0
OFFSET_SIGMAS = 3.0


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def block_runs(corner, swept=None):
    """Every block run of the corner, written as the model's parameter file."""
    values = frontend.parameters(corner, swept)
    path = params.save_params(corner.folder / "params.json", values)
    print(f"model parameters written to {path}", flush=True)
    front = link.front_end(values)
    boost_db = [20 * np.log10(abs(np.interp(1e9, front.freqs, np.abs(front.h_ctle[code])))
                              / abs(front.h_ctle[code][0])) for code in range(8)]
    print("ctle boost by code (dB, schematic): "
          + ", ".join(f"{code}: {value:.1f}" for code, value in enumerate(boost_db)), flush=True)
    ctle = values["ctle_static"]
    slopes = [[float(np.interp(0.01, ctle["x_v"], rows[code]) - np.interp(-0.01, ctle["x_v"], rows[code]))
               / 0.02 for code in (0, 7)] for rows in (ctle["y1_v"], ctle["y2_v"])]
    print("ctle stage static gain at boost codes 0 and 7 (schematic): first "
          f"{slopes[0][0]:.3f}, {slopes[0][1]:.3f}; second {slopes[1][0]:.3f}, {slopes[1][1]:.3f}; "
          f"first stage output at the sweep's ends {min(ctle['y1_v'][0]) * 1e3:.0f} and "
          f"{max(ctle['y1_v'][0]) * 1e3:.0f} mV at code 0", flush=True)
    print("dac step by boost code (mV a code at the LA input, schematic): "
          + ", ".join(f"{step * 1e3:.3f}" for step in values["dac"]["step_v"]), flush=True)
    table = values["pi"]
    print(f"slicer aperture {values['slicer']['aperture_s'][0] * 1e12:.1f} ps, offset "
          f"{values['slicer']['offset_v'][0] * 1e3:.2f} mV; interpolator latency over the codes "
          f"data {min(table['data_latency_s']) * 1e9:.2f} to "
          f"{max(table['data_latency_s']) * 1e9:.2f} ns, edge "
          f"{min(table['edge_latency_s']) * 1e9:.2f} to "
          f"{max(table['edge_latency_s']) * 1e9:.2f} ns", flush=True)
    return path, values


def circular_code(mean):
    """Nearest code to a circular mean given as a float code."""
    return int(np.round(mean)) % CODES


def trained_codes(result):
    """Boost, offset trim and the interpolator codes that the logic ended its training on.

    pid and pie are the logic's own outputs at the end of the training. The
    circular mean of pid is the loop's centre, and rounded it can be a code
    that the logic was not holding.
    """
    if not result.get("locked"):
        raise measure.MeasureError("training did not reach PRBS lock")
    codes = []
    for name, top in (("boost", 7), ("pid", CODES - 1), ("pie", CODES - 1)):
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not 0 <= value <= top:
            raise measure.MeasureError(f"training result has no {name} code in 0..{top}: {value!r}")
        codes.append(int(value))
    boost, pid, pie = codes
    offset = int(result["trims"][boost])
    return boost, offset, pid, pie


def keep(folder, channel, result):
    """Write the trained codes beside the corner run, for the eye plot."""
    codes = {key: result[key] for key in ("boost", "trims", "offset", "pid", "pie", "pid_mean")
             if key in result}
    (folder / f"trained_{channel}.json").write_text(json.dumps(codes, indent=1) + "\n")


def train(path, channel, ppm, folder, case="train"):
    return train_all(path, [(channel, ppm, folder, case)])[0]


def _train_one(job):
    from benches import train as driver
    path, channel, ppm, folder, case = job
    folder.mkdir(parents=True, exist_ok=True)
    return driver.train(path, channel, ppm, folder, seed=1, case=case)


def train_all(path, jobs):
    """Trainings (channel, ppm, folder, case) on the model, each in a process of its own."""
    for channel, ppm, folder, case in jobs:
        print(f"training on the model: {channel} channel, {ppm:+.0f} ppm, case {case}", flush=True)
    work = [(path,) + tuple(job) for job in jobs]
    if len(work) == 1:
        results = [_train_one(work[0])]
    else:
        with multiprocessing.get_context("fork").Pool(len(work)) as pool:
            results = pool.map(_train_one, work)
    for (channel, ppm, folder, case), result in zip(jobs, results):
        print(f"  {channel} channel, {ppm:+.0f} ppm, case {case}: locked "
              f"{bool(result.get('locked'))}, {result.get('train_us')} us, boost "
              f"{result.get('boost')}, offset {result.get('offset')}, pid {result.get('pid')}, "
              f"pid mean {result.get('pid_mean')}, trace {result.get('trace')}", flush=True)
    return results


def no_lock(what, result=None):
    """A training that never locked took at least its whole window."""
    failed = None if result is None else result.get("fail_us")
    reason = "" if failed is None else f" (the logic stopped in FAIL at {failed:.1f} us)"
    print(f"{what}: no PRBS lock within the {driver_window()} us window{reason}; the time "
          "printed is that window, a lower bound", flush=True)
    return float(driver_window())


def driver_window():
    from benches import train as driver
    return driver.WINDOW_US


def model_bench(corner, path, values):
    """Training at +-200 ppm on both channels, the retrain, and the BER estimate."""
    jobs = [(channel, ppm, corner.folder / f"train_{channel}_{ppm:+.0f}", "train")
            for channel in ("long", "short") for ppm in (PPM, -PPM)]
    jobs.append(("long", PPM, corner.folder / "retrain", "retrain"))
    jobs.append(("long", 0.0, corner.folder / "train_long_0", "train"))
    results = train_all(path, jobs)

    for channel in ("long", "short"):
        times = []
        for (name, ppm, _, _), result in zip(jobs[:4], results[:4]):
            if name != channel:
                continue
            if result.get("locked"):
                times.append(float(result["train_us"]))
                keep(corner.folder, channel, result)
            else:
                times.append(no_lock(f"{channel} channel at {ppm:+.0f} ppm", result))
        show(f"train_{channel}_us", measure.worst(times, "max"))

    result = results[4]
    if result.get("locked") and result.get("retrain_us") is not None:
        show("retrain_us", float(result["retrain_us"]))
    else:
        show("retrain_us", no_lock("retrain after the channel swap", result))

    # BER estimate on the codes trained at 0 ppm on the long channel
    result = results[5]
    if result.get("locked"):
        keep(corner.folder, "long", result)
        boost, offset, pid, pie = trained_codes(result)
        model = bitwise.Lane(values, channel="long", boost=boost, offset=offset, pid=pid, pie=pie)
        print(f"BER estimate (model, an estimate): long channel, boost {boost}, offset {offset}, "
              f"pid {pid}; PRBS7 ISI, {statistical.NOISE_V * 1e3:.0f} mV rms input noise, "
              f"{statistical.JITTER_UI} UI rms random jitter", flush=True)
        show("ber_log10", statistical.ber_estimate(model))
        offsets = slicer_mismatch.offsets_mv(corner, corner.folder / "slicer_mismatch")
        offset_bathtub(values, (boost, offset, pid, pie), slicer_mismatch.sigma_mv(offsets))
    else:
        print("no BER estimate: the training at 0 ppm on the long channel did not lock, so "
              "ber_log10 and bathtub_width_ui are not printed", flush=True)


def offset_bathtub(values, codes, sigma_mv, phases=BATHTUB_PHASES_UI):
    """Bathtub of the data slicers with each one's offset at 3 sigma, the worse signs.

    Returns the signs, the width and the curves of d0, d1 and both together.
    """
    boost, offset, pid, pie = codes
    if not np.isfinite(sigma_mv) or sigma_mv <= 0:
        raise measure.MeasureError(f"slicer offset sigma must be positive, not {sigma_mv}")
    step = OFFSET_SIGMAS * sigma_mv * 1e-3
    print(f"bathtub (model, an estimate): long channel, boost {boost}, offset {offset}, pid {pid}; "
          f"PRBS7 ISI, {statistical.NOISE_V * 1e3:.0f} mV rms input noise, "
          f"{statistical.JITTER_UI} UI rms random jitter; slicer offset sigma {sigma_mv:.2f} mV "
          f"from {len(slicer_mismatch.SEEDS)} mismatch samples at this corner, each data slicer "
          f"at {OFFSET_SIGMAS:g} sigma ({step * 1e3:.1f} mV) beside its mismatch-free offset",
          flush=True)

    curves = offset_curves(values, codes, step, phases)
    for name in ("d0", "d1"):
        for sign in (1, -1):
            describe(f"{name} at {sign * step * 1e3:+.1f} mV", phases, curves[name][sign])

    signs, curve, width = statistical.narrowest_signs(phases, curves["d0"], curves["d1"],
                                                      BATHTUB_LEVEL)
    print(f"worse signs: d0 {signs[0]:+d}, d1 {signs[1]:+d} sigma", flush=True)
    describe("d0 and d1 together", phases, curve)
    show("bathtub_width_ui", width)
    return signs, width, {"d0": curves["d0"][signs[0]], "d1": curves["d1"][signs[1]],
                          "joint": curve}


def offset_curves(values, codes, step, phases=BATHTUB_PHASES_UI, noise_v=statistical.NOISE_V):
    """Curves of d0 and d1 on the long channel with both data slicers step (V) off, by sign."""
    boost, offset, pid, pie = codes
    curves = {"d0": {}, "d1": {}}
    for sign in (1, -1):
        model = bitwise.Lane(values, channel="long", boost=boost, offset=offset, pid=pid, pie=pie,
                             slicer_offset_v=(sign * step, sign * step, 0, 0))
        for name, curve in statistical.slicer_bathtubs(model, phases, noise_v).items():
            curves[name][sign] = curve
    return curves


def describe(what, phases, curve):
    """One line of a bathtub's width and centre at the bathtub level."""
    edges = statistical.bathtub_edges(phases, curve, BATHTUB_LEVEL)
    if edges is None:
        print(f"  {what}: no phase reaches 1e{BATHTUB_LEVEL:.0f}", flush=True)
        return
    print(f"  {what}: width {edges[1] - edges[0]:.4f} UI, centre {(edges[0] + edges[1]) / 2:+.4f} "
          f"UI, edges {edges[0]:+.4f} and {edges[1]:+.4f} UI", flush=True)


def model_eyes(values, channel_name, boost):
    """Model eyes at the CTLE output and the LA output over a PRBS7 period."""
    front = link.front_end(values)
    bits = np.asarray(prbs.prbs7(127))
    ctle = link.eye_at(channel_name, front, boost, bits, la=False)
    la = link.eye_at(channel_name, front, boost, bits)
    return ctle, la


def model_words(values, channel_name, codes, edges, lines, word_clkd, first_bit=0):
    """Data lines of the model against the transistor lane's, word by word, at the same codes.

    The model starts from t = 0 as the deck does, first_bit bits into the
    PRBS7 stream as the deck's transmitter. The divider's phase (which
    clkd edges make clk250) follows the clocks' start-up, which the model
    does not hold, so it is taken from the clkd edges before the lane's
    clk250 edges (word_clkd). The model's clk250 edges must then fall on the
    transistor lane's and its words must hold the same bits.
    Returns the data lines that differ, all eight for a clk250 edge with no
    model word within 0.4 ns, and the mean clk250 time offset (ns).
    """
    boost, offset, pid, pie = codes
    phase = values["pi"]["data_rise_s"][pid]
    index = np.round((np.asarray(word_clkd) - bench.CLOCK_START - phase) / bitwise.PERIOD)
    if np.ptp(index % bitwise.CYCLES) != 0:
        raise measure.MeasureError("the lane's clk250 does not follow every fourth clkd edge")
    model = bitwise.Lane(values, channel=channel_name, boost=boost, offset=offset, pid=pid, pie=pie,
                         word_phase=int(index[0]) % bitwise.CYCLES, first_bit=first_bit)
    times, words = [], []
    while model.time_s < edges[-1] + bitwise.PERIOD:
        words.append(model.step(boost, offset, bench.gray(pid), bench.gray(pie)))
        times.append(model.time_s)
    times = np.array(times)
    mismatches, offsets = 0, []
    for edge, word in zip(edges, lines):
        nearest = int(np.argmin(np.abs(times - edge)))
        offsets.append(times[nearest] - edge)
        if abs(offsets[-1]) > 0.4 * bitwise.PERIOD:
            # a word the model does not hold counts as wrong on every data line
            mismatches += 8
            continue
        mismatches += int(np.count_nonzero(np.array(words[nearest][:8]) != word[:8]))
    return mismatches, float(np.mean(offsets)) * 1e9


def lane_bench(corner, channel_name, path, values):
    """Training at 0 ppm, then the transistor lane on the trained codes."""
    result = train(path, channel_name, 0.0, corner.folder / "train")
    boost, offset, pid, pie = trained_codes(result)
    keep(corner.folder, channel_name, result)
    mean = float(result["pid_mean"])
    print(f"trained codes: boost {boost}, offset {offset} (the trim of boost {boost}), "
          f"pid {pid}, pie {pie}; circular mean of pid over the last words {mean:.2f} "
          f"(code {circular_code(mean)})", flush=True)
    print(f"the lane runs pid {pid} and pie {pie}, the codes that the logic ended its training "
          "on, because the frozen lane must hold a state that the logic itself held", flush=True)

    outcome = lane.run(corner, channel_name, boost, offset, pid, pie)
    print(f"lane: {outcome['errors']} errors in {outcome['bits']} bits over {outcome['words']} "
          "words (transistors)", flush=True)
    for name in ("errors", "bits", "eye_height_mvppd", "eye_width_ui", "energy_pj_per_bit",
                 "word_setup_ns", "word_hold_ns", "word_change_min_ns", "word_change_max_ns",
                 "ctle_eye_height_mvppd", "ctle_eye_width_ui"):
        show(name, outcome[name])
    print("die supply behind the package: ripple and lowest value over the compared window, "
          "highest value from the ramp on", flush=True)
    for name in ("vdd_ripple_mvpp", "vdd_min_v", "vdd_peak_v"):
        show(name, outcome[name])
    show("boost_code", boost)
    show("offset_code", offset)
    show("pid_code", pid)

    show("edge_order_violations", outcome["edge_order_violations"])
    mismatches, offsets = 0, []
    for piece, found in enumerate(outcome["pieces"]):
        missed, offset_ns = model_words(values, channel_name, (boost, offset, pid, pie),
                                        found["line_edges"], found["lines"], found["word_clkd"],
                                        first_bit=piece * lane.PIECE_WORDS * lane.WORD_BITS)
        mismatches += missed
        offsets.append(offset_ns)
    show("model_data_line_mismatches", mismatches)
    show("model_word_clock_offset_ns", float(np.mean(offsets)))

    ctle, la = model_eyes(values, channel_name, boost)
    show("model_eye_height_mvppd", la["height"] * 1e3)
    show("model_eye_width_ui", la["width"])
    show("model_ctle_eye_height_mvppd", ctle["height"] * 1e3)
    show("model_ctle_eye_width_ui", ctle["width"])
    if outcome["eye_height_mvppd"] <= 0 or outcome["ctle_eye_height_mvppd"] <= 0:
        raise measure.MeasureError("transistor eye is closed; the model cannot be compared")
    show("model_eye_error_pct", percent(la["height"] * 1e3, outcome["eye_height_mvppd"]))
    show("model_ctle_height_error_pct",
         percent(ctle["height"] * 1e3, outcome["ctle_eye_height_mvppd"]))
    show("model_ctle_width_error_pct", percent(ctle["width"], outcome["ctle_eye_width_ui"]))
    show("model_la_width_error_pct", percent(la["width"], outcome["eye_width_ui"]))

    sample = outcome["sample"]
    offset_s = abs(((sample - outcome["eye_centre"]) + link.UI / 2) % link.UI - link.UI / 2)
    show("sampling_offset_ui", offset_s / link.UI)


def pi_edges(pieces, vdd):
    """Edges gained or lost on every interpolator output over the turn (schematic)."""
    print("interpolator edges over the turn, counted before the phase tables are read",
          flush=True)
    for name, value in pi_turn.edge_counts(pieces, vdd).items():
        show(f"pi_{name}", value)


def pi_steps(pieces, vdd):
    """Edges outside the span of each one-code step over the turn (schematic)."""
    worst = pi_step.excess_figures(pi_step.turn_steps(pieces, vdd))
    print(f"worst step of clkd and clke: {pi_step.describe(worst['rising'])}", flush=True)
    show("pi_step_excess_ps", abs(worst["rising"].excess) * 1e12)
    print(f"worst step of clkdb and clkeb: {pi_step.describe(worst['falling'])}", flush=True)
    show("pi_step_excess_falling_ps", abs(worst["falling"].excess) * 1e12)


def pi_figures(values):
    """INL and steps of both interpolators over the turn, from the phase tables (schematic)."""
    table = values["pi"]
    tables = {key: table[key] for key in ("data_rise_s", "data_fall_s", "edge_rise_s",
                                          "edge_fall_s")}
    for name, value in pi_turn.phase_figures(tables, bench.CLOCK_PERIOD).items():
        show(f"pi_{name}", value)
    show("pi_delay_ps", table["data_rise_s"][0] * 1e12)
    show("pi_clkdb_delay_ps", table["data_fall_s"][0] * 1e12)
    for name in ("data", "edge"):
        show(f"pi_{name}_latency_min_ns", min(table[f"{name}_latency_s"]) * 1e9)
        show(f"pi_{name}_latency_max_ns", max(table[f"{name}_latency_s"]) * 1e9)


def percent(model, reference):
    if reference <= 0:
        raise measure.MeasureError("reference figure must be positive")
    return 100 * abs(model - reference) / reference


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m benches.corner {{{'|'.join(MODES)}}}", file=sys.stderr)
        return 2
    mode = argv[1]
    corner = Corner()
    print(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C, mode {mode}", flush=True)
    spice.spiceinit(corner.folder)
    if mode == "model":
        path, values = block_runs(corner, lambda pieces: (pi_edges(pieces, corner.vdd),
                                                             pi_steps(pieces, corner.vdd)))
        pi_figures(values)
        model_bench(corner, path, values)
        return 0
    path, values = block_runs(corner)
    lane_bench(corner, MODES[mode], path, values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
