"""Lane sweep runs: a training, or one lane deck on given codes"""

import sys

from benches import corner as corner_run
from benches import lane, measure, spice
from benches.corner_env import Corner
from channel import prbs

PATTERNS = {"prbs7": prbs.prbs7, "prbs31": prbs.prbs31}
CHANNELS = ("long", "short")
USAGE = ("usage: python3 -m benches.sweep_bench train CHANNEL\n"
         "       python3 -m benches.sweep_bench point CHANNEL BOOST,OFFSET,PID,PIE WORDS "
         "prbs7|prbs31 FIRST_BIT")


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def parse_codes(text):
    """Boost, offset, pid and pie from 'B,O,P,E', each within its code range."""
    parts = text.split(",")
    if len(parts) != 4:
        raise ValueError(f"codes must be BOOST,OFFSET,PID,PIE, not {text!r}")
    try:
        codes = tuple(int(part) for part in parts)
    except ValueError:
        raise ValueError(f"codes must be whole numbers, not {text!r}") from None
    for name, value, top in zip(("boost", "offset", "pid", "pie"), codes, (7, 63, 63, 63)):
        if not 0 <= value <= top:
            raise ValueError(f"{name} code {value} outside 0..{top}")
    return codes


def train(corner, channel):
    """Block runs and a training at 0 ppm; prints the codes that the lane runs on."""
    path, _ = corner_run.block_runs(corner)
    result = corner_run.train(path, channel, 0.0, corner.folder / "train")
    boost, offset, pid, pie = corner_run.trained_codes(result)
    corner_run.keep(corner.folder, channel, result)
    print(f"trained codes on the {channel} channel at 0 ppm: boost {boost}, offset {offset}, "
          f"pid {pid} (circular mean {float(result['pid_mean']):.2f}), pie {pie}", flush=True)
    for name, value in (("boost_code", boost), ("offset_code", offset), ("pid_code", pid),
                        ("pie_code", pie), ("pid_mean", float(result["pid_mean"]))):
        show(name, value)


def stream_errors(sent, received):
    """Errors of received bits against a stream that does not repeat within the run."""
    sent = list(sent)
    if len(received) > len(sent):
        raise measure.MeasureError(f"{len(received)} bits received, only {len(sent)} sent")
    return measure.compare_bits(sent, received, max_offset=len(sent) - len(received))


def point(corner, channel, codes, words, pattern, first_bit):
    """One lane deck on fixed codes, the transmitter first_bit bits into the pattern."""
    boost, offset, pid, pie = codes
    path, names, sent = lane.write_deck(corner, channel, boost, offset, pid, pie,
                                        window_words=words,
                                        pattern=PATTERNS[pattern], skip=first_bit)
    print(f"lane deck: {channel} channel, boost {boost}, offset {offset}, pid {pid}, pie {pie}, "
          f"{words} words of {pattern} from bit {first_bit}", flush=True)
    spice.run_many([path], corner.folder)
    table = spice.read_table(corner.folder / "lane_0.txt", names)

    # PRBS7 repeats within the run, PRBS31 does not
    if pattern == "prbs7":
        outcome = lane.evaluate(corner, [table], [sent], channel, window_words=words)
        found = {name: outcome[name] for name in ("errors", "bits", "words", "eye_height_mvppd",
                                                  "eye_width_ui")}
    else:
        first, last, _ = lane.compare_window(channel, words)
        received, edges = lane.word_bits(table, corner.vdd, first, last)
        result = stream_errors(sent, received)
        found = {"errors": result["errors"], "bits": result["bits"], "words": int(edges.size),
                 "aligned_bit": first_bit + result["offset"]}
    print(f"lane: {found['errors']} errors in {found['bits']} bits over {found['words']} words "
          "(transistors)", flush=True)
    for name, value in found.items():
        show(name, value)


def main(argv):
    try:
        mode, channel = argv[1], argv[2]
        if mode not in ("train", "point") or channel not in CHANNELS:
            raise ValueError(f"unknown mode {mode!r} or channel {channel!r}")
        if mode == "train":
            if len(argv) != 3:
                raise ValueError("train takes the channel alone")
        else:
            if len(argv) != 7:
                raise ValueError("point takes channel, codes, words, pattern and first bit")
            codes = parse_codes(argv[3])
            words, first_bit = int(argv[4]), int(argv[6])
            if words < 2 or first_bit < 0 or argv[5] not in PATTERNS:
                raise ValueError(f"need two or more words, a first bit of 0 or more and a "
                                 f"pattern of {', '.join(PATTERNS)}")
    except (IndexError, ValueError) as error:
        print(f"sweep_bench: {error}\n{USAGE}", file=sys.stderr)
        return 2

    corner = Corner()
    print(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C, {mode} on the {channel} channel",
          flush=True)
    spice.spiceinit(corner.folder)
    if mode == "train":
        train(corner, channel)
    else:
        point(corner, channel, codes, words, argv[5], first_bit)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
