"""Bench around the lane: supply, reference, clocks, codes and pads"""

import math
import pathlib

import numpy as np

from benches import spice
from channel import prbs
from model.codes import gray  # noqa: F401

CLOCK_PERIOD = 1e-9
CLOCK_EDGE = 60e-12
CLOCK_HIGH = 1.05
CLOCK_LOW = 0.75
CLOCK_START = 100e-12
CLOCK_SLOPE = (CLOCK_HIGH - CLOCK_LOW) / CLOCK_EDGE
RESET_RELEASE = 6e-9
# The supply rises as a raised cosine over 5 ns. A 1 ns linear ramp rang the bond wire against
# the decap up to 1.46 V at tt, past the 1.32 V of the kit's fastest 1.2 V cell library.
SUPPLY_RAMP = 5e-9
SUPPLY_RAMP_STEPS = 12
PAD_C = 200e-15

# supply package: one bond wire of about 1 mm at about 1 nH a millimetre, and 0.2 ohm for the
# wire, the pad's via stack and the package lead; vss stays the bench's ground
PACKAGE_L = 1e-9
PACKAGE_R = 0.2

# transient accuracy of the clocked decks: edge times move by under 0.5 ps against
# ngspice's defaults, for a fifth less run time
TRAN_OPTIONS = ".options reltol=3e-3 klu\n"
LINE_CM = 0.85
LINE_LOAD = "sg13g2_dlygate4sd1_1"
CLOCK_LOAD = "sg13g2_inv_1"

# receive termination at DC for the line's start: 50 ohm legs to the centre tap, whose divider
# draws 0.1 mA from 1.2 V with the tap at 0.85 V
TERM_LEG = 50.0
TAP_TOP = 3.5e3
TAP_BOTTOM = 8.5e3
# channel legs: instance, transmit end and receive end
LEGS = (("xchp", "txp", "rxp"), ("xchn", "txn", "rxn"))

LANE_PORTS = (
    "rxp rxn ckip ckin ckqp ckqn iref rst_n boost2 boost1 boost0 "
    "off5 off4 off3 off2 off1 off0 pid5 pid4 pid3 pid2 pid1 pid0 "
    "pie5 pie4 pie3 pie2 pie1 pie0 "
    "d0_3 d0_2 d0_1 d0_0 d1_3 d1_2 d1_1 d1_0 e0_3 e0_2 e0_1 e0_0 e1_3 e1_2 e1_1 e1_0 "
    "clk250 lap lan vdd 0"
)
WORD_LINES = ["d0_3", "d0_2", "d0_1", "d0_0", "d1_3", "d1_2", "d1_1", "d1_0",
              "e0_3", "e0_2", "e0_1", "e0_0", "e1_3", "e1_2", "e1_1", "e1_0"]


def bits_of(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def supply(vdd, ramp=False, package=False):
    """Lane supply, transmitter-side ESD supply and the 50 uA reference.

    A transient starts from zero with the supply ramped (uic), because the DC
    operating point of the whole lane, with its many flip-flops, costs more
    than its start-up and does not always converge. With package set, the
    source sits on the board side (vdd_board) and vdd is the die's rail
    behind the bond wire.
    """
    rail = ramp_source() if ramp else "{vdd}"
    source = ["vdd vdd 0 " + rail]
    if package:
        source = [f"vdd vdd_board 0 {rail}", f"rpackage vdd_board vdd_bond {PACKAGE_R:g}",
                  f"lpackage vdd_bond vdd {PACKAGE_L:.3e}"]
    return "\n".join([
        "* supply and reference",
        *source,
        "vddtx vddtx 0 {vdd}",
        "iref vdd iref 50u",
        "rref vdd iref 1meg",
    ]) + "\n"


def ramp_source():
    """Raised-cosine rise from 0 to vdd over SUPPLY_RAMP, as PWL points."""
    points = []
    for step in range(SUPPLY_RAMP_STEPS + 1):
        share = (1 - math.cos(math.pi * step / SUPPLY_RAMP_STEPS)) / 2
        points.append(f"{SUPPLY_RAMP * step / SUPPLY_RAMP_STEPS:.4e} {{vdd*{share:.5f}}}")
    return "pwl(" + " ".join(points) + ")"


def clocks(start=CLOCK_START):
    """1 GHz I and Q clocks, CML, each side through 50 ohm.

    The I pair's rising zero crossing falls at start + n ns, Q's 250 ps later.
    Each side is a smooth tanh of a sine whose slope at the crossing is that
    of a 60 ps linear edge. A pulse source would do, but each of its corners
    is a breakpoint after which ngspice restarts with a small step, and those
    cost the lane deck a quarter of its run time.
    """
    swing = (CLOCK_HIGH - CLOCK_LOW) / 2
    middle = (CLOCK_HIGH + CLOCK_LOW) / 2
    sharpness = CLOCK_SLOPE * CLOCK_PERIOD / (2 * math.pi * swing)
    lines = ["* I and Q clocks"]
    for name, offset in (("i", 0.0), ("q", CLOCK_PERIOD / 4)):
        for side, sign in (("p", "+"), ("n", "-")):
            lines.append(f"bck{name}{side} ck{name}{side}_s 0 v = {middle:.3f} {sign} {swing:.3f}"
                         f"*tanh({sharpness:.4f}*sin({2 * math.pi / CLOCK_PERIOD:.6e}"
                         f"*(time - {start + offset:.4e})))")
            lines.append(f"rck{name}{side} ck{name}{side}_s ck{name}{side} 50")
    return "\n".join(lines) + "\n"


def codes(boost, offset, pid, pie):
    """Static code inputs through 100 ohm, as from logic outputs."""
    lines = ["* codes"]
    groups = (("boost", boost, 3), ("off", offset, 6), ("pid", gray(pid), 6), ("pie", gray(pie), 6))
    for prefix, value, width in groups:
        for position, bit in zip(reversed(range(width)), bits_of(value, width)):
            net = f"{prefix}{position}"
            level = "{vdd}" if bit else "0"
            lines.append(f"v{net} {net}_s 0 {level}")
            lines.append(f"r{net} {net}_s {net} 100")
    return "\n".join(lines) + "\n"


def reset(release=RESET_RELEASE):
    return (f"* reset\nvrst rst_n_s 0 pwl(0 0 {release:.3e} 0 {release + 100e-12:.3e} {{vdd}})\n"
            "rrst rst_n_s rst_n 100\n")


def pads(side, p, n, vdd_net):
    """200 fF pad and the kit's ESD diodes on both legs."""
    lines = [f"* {side} pads and ESD"]
    for leg in (p, n):
        lines.append(f"cpad_{leg} {leg} 0 {PAD_C:.3e}")
        lines.append(f"xesdp_{leg} {vdd_net} {leg} 0 diodevdd_2kv")
        lines.append(f"xesdn_{leg} {vdd_net} {leg} 0 diodevss_2kv")
    return "\n".join(lines) + "\n"


def lane():
    """The lane, with the logic's first flip-flops as its load.

    Every line ends on a flip-flop's D pin, and clk250 on the clock pins of
    those 16 flip-flops. A whole sg13g2_dfrbp_1 a line would add 544 devices
    to the lane, so kit cells whose input is the same pair of gates stand in:
    sg13g2_dlygate4sd1_1 for D (0.42/0.42 um, 1.49 fF against 1.55 fF in the
    typical Liberty) and sg13g2_inv_1 for CLK (0.74/1.12 um, 2.87 fF against
    2.80 fF).
    """
    lines = ["* lane", f"xlane {LANE_PORTS} lane_rx", "* logic inputs on the lines and clk250"]
    for line in WORD_LINES:
        lines.append(f"xd_{line} {line}_q {line} vdd 0 {LINE_LOAD}")
        lines.append(f"xck_{line} {line}_ck clk250 vdd 0 {CLOCK_LOAD}")
    return "\n".join(lines) + "\n"


def line_start_deck(channel_name, channel_file, vdd, table):
    """Operating point of both channel legs with the transmitter idle at its common mode."""
    lines = [f"flatgain_rx line start, {channel_name} channel", f".include {channel_file}",
             "* transmitter idle"]
    for _, transmit, _ in LEGS:
        lines.append(f"v{transmit} {transmit}_s 0 {prbs.COMMON_MODE:g}")
        lines.append(f"r{transmit} {transmit}_s {transmit} {prbs.SOURCE_RESISTANCE:g}")
    lines.append("* channel legs")
    lines += [f"{leg} {transmit} {receive} channel_{channel_name}"
              for leg, transmit, receive in LEGS]
    lines += ["* receive termination and its tap divider",
              f"rtermp rxp tap {TERM_LEG:g}", f"rtermn rxn tap {TERM_LEG:g}",
              f"rtaptop vdd tap {TAP_TOP:g}", f"rtapbottom tap 0 {TAP_BOTTOM:g}",
              f"vdd vdd 0 {vdd:g}"]
    lines += [".control", "set numdgt=12", "op", f"print all > {table}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_line_start(text):
    """Node voltages of the channel legs and their ends, and each leg's line state.

    Reads the `print all` of the operating point. Returns the nodes as
    {name: volts} and the lines as {leg: (vline, iline)}. A lossless line has
    one DC voltage, that of its receive end.
    """
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(number)
        except ValueError:
            raise spice.SpiceError(f"line start: unreadable value in {line.strip()!r}") from None
    ends = [end for _, transmit, receive in LEGS for end in (transmit, receive)]
    nodes = {end: values.get(end) for end in ends}
    lines = {}
    for leg, _, receive in LEGS:
        inside = {name: value for name, value in values.items()
                  if name.startswith(f"{leg}.") and "#" not in name}
        if not inside:
            raise spice.SpiceError(f"line start: no node of {leg}")
        nodes.update(inside)
        lines[leg] = (values.get(receive), values.get(f"t.{leg}.t1#i1"))
    found = list(nodes.values()) + [value for pair in lines.values() for value in pair]
    if any(value is None or not math.isfinite(value) for value in found):
        raise spice.SpiceError("line start: a line end, line current or node is missing or "
                               "not finite")
    return nodes, lines


def channel_legs(folder, channel_name, channel_file, vdd):
    """Both channel legs, started at their operating point with the transmitter idle.

    A transient with uic would start the line at 0 V, and the long channel
    then charges its common mode for tens of ns. Only the legs' own nodes and
    their ends get an .ic, so the rail and the decap still rise from zero
    through the package.
    """
    folder = pathlib.Path(folder)
    table = folder / f"line_start_{channel_name}.txt"
    table.unlink(missing_ok=True)
    deck = folder / f"line_start_{channel_name}.sp"
    deck.write_text(line_start_deck(channel_name, channel_file, vdd, table.name))
    spice.run(deck, folder)
    if not table.is_file():
        raise spice.SpiceError(f"line start: ngspice wrote no {table.name}")
    nodes, lines = read_line_start(table.read_text())

    text = ["* channel legs, started at their operating point with the transmitter idle"]
    for leg, transmit, receive in LEGS:
        vline, iline = lines[leg]
        text.append(f"{leg} {transmit} {receive} channel_{channel_name} vline={vline:.10e} "
                    f"iline={iline:.10e}")
    text += [f".ic v({node})={value:.10e}" for node, value in nodes.items()]
    return "\n".join(text) + "\n"
