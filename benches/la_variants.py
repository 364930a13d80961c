"""LA cell variants"""

import math
import pathlib
import re
import sys

import numpy as np

from benches import spice
from benches.corner_env import ROOT, Corner

CELLS = ("la_cell", "la_cell_out")
POSITIONS = ("x1", "x2", "x3")
VARIANTS = {
    "built": (True, True),
    "negcap_off": (False, True),
    "feedback_off": (True, False),
    "both_off": (False, False),
}
LOOPS = ("built", "negcap_off")


class VariantError(RuntimeError):
    pass


def subckt(netlist, name):
    """One .subckt block of a netlist, continuation lines joined."""
    lines = spice.logical_lines(netlist.splitlines())
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise VariantError(f"subcircuit {name}: found {len(start)} times in the netlist")
    for stop in range(start[0] + 1, len(lines)):
        if lines[stop].lower().startswith(".ends"):
            return lines[start[0]:stop + 1]
    raise VariantError(f"subcircuit {name} has no .ends")


def device(lines, name):
    """Index of a device line by its instance name."""
    found = [i for i, line in enumerate(lines) if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise VariantError(f"device {name}: found {len(found)} times")
    return found[0]


def variant(lines, name, negcap=True, feedback=True, loop_break=False):
    """A renamed copy of a cell with its negative capacitance or active feedback taken out.

    Off, the feedback pair's gates sit on the output common mode, and a replica of each
    device, its drain and source on copies of the real ones' voltages, keeps the gate load
    on outp and outn. loop_break adds a port, test, that moves the gates differentially.
    """
    lines = list(lines)
    head = lines[0].split()
    head[1] = name
    if loop_break:
        head.append("test")
    lines[0] = " ".join(head)
    body = lines[1:-1]

    # take out the negative capacitance
    if not negcap:
        del body[device(body, "XC1")]

    # move the feedback gates to the common mode, and leave a replica of their load
    if not feedback or loop_break:
        added = ["Bfcm fcm vss v=(v(outp)+v(outn))/2", "Bfsf fsf vss v=v(sf)"]
        for dev, gate, sign in (("XM7", "outp", "+"), ("XM8", "outn", "-")):
            index = device(body, dev)
            fields = body[index].split()
            drain = fields[1]
            if fields[2:4] != [gate, "sf"] or drain in (gate, "sf"):
                raise VariantError(f"{dev} has not its gate on {gate} and source on sf")
            added.append(f"Bf{drain} f{drain} vss v=v({drain})")
            replica = [fields[0] + "r", "f" + drain, gate, "fsf"] + fields[4:]
            if loop_break:
                fields[2] = "g" + dev.lower()
                added.append(f"Bg{dev.lower()} g{dev.lower()} vss v=v(fcm){sign}v(test)/2")
            else:
                fields[2] = "fcm"
            body[index] = " ".join(fields)
            added.append(" ".join(replica))
        body += added
    return [lines[0]] + body + [lines[-1]]


def chain(lines, name, cells):
    """A renamed copy of the la chain on the given cell for each position."""
    lines = list(lines)
    head = lines[0].split()
    head[1] = name
    ports = []
    for position, (cell, test) in cells.items():
        index = device(lines, position)
        fields = lines[index].split()
        if fields[-1] not in CELLS:
            raise VariantError(f"{position} of the chain is {fields[-1]}, not an LA cell")
        fields[-1] = cell
        if test:
            fields.insert(-1, "test")
            ports = ["test"]
        lines[index] = " ".join(fields)
    lines[0] = " ".join(head + ports)
    return lines


def bench(tag, chain_name, test=False):
    """The la bench's drive and load around one chain: termination, CTLE at code 0, DAC at 32."""
    source = "ac 0" if test else "ac 0.5"
    minus = "ac 0" if test else "ac -0.5"
    lines = [
        f"vtxp{tag} txp{tag} 0 dc 0.85 {source}",
        f"vtxn{tag} txn{tag} 0 dc 0.85 {minus}",
        f"rtxp{tag} txp{tag} rxp{tag} 50",
        f"rtxn{tag} txn{tag} rxn{tag} 50",
        f"xterm{tag} rxp{tag} rxn{tag} vdd 0 rx_term",
        f"xctle{tag} rxp{tag} rxn{tag} inp{tag} inn{tag} 0 0 0 vbn vdd 0 ctle",
        f"xdac{tag} inp{tag} inn{tag} vdd 0 0 0 0 0 vbn vdd 0 offset_dac",
        f"cwin1{tag} inp{tag} 0 10f",
        f"cwin2{tag} inn{tag} 0 10f",
        f"xla{tag} inp{tag} inn{tag} outp{tag} outn{tag} vbn vdda{tag} 0"
        + (f" test{tag}" if test else "") + f" {chain_name}",
        f"vdda{tag} vdda{tag} 0 {{vdd}}",
        f"cwout1{tag} outp{tag} 0 20f",
        f"cwout2{tag} outn{tag} 0 20f",
    ]
    lines += [f"xs{slicer}{tag} outp{tag} outn{tag} vdd s{slicer}q{tag} s{slicer}qb{tag} vdd 0 slicer"
              for slicer in ("d0", "d1", "e0", "e1")]
    if test:
        lines.append(f"vtest{tag} test{tag} 0 dc 0 ac 1")
    return lines


def deck(netlist, title, header_lines):
    """Every variant chain and loop-break copy in one deck, with its AC runs written out."""
    la = subckt(netlist, "la")
    used = {line.split()[-1] for line in la[1:-1] if line.split()[0].lower() in POSITIONS}
    cells = {name: subckt(netlist, name) for name in CELLS if name in used}
    if "la_cell" not in cells:
        raise VariantError("the la chain holds no la_cell")

    body = []
    for label, (negcap, feedback) in VARIANTS.items():
        for cell, lines in cells.items():
            body += variant(lines, f"{cell}_{label}", negcap, feedback)
        body += chain(la, f"la_{label}", {
            position: (f"{cell_of(la, position)}_{label}", False) for position in POSITIONS})
    for label in LOOPS:
        negcap = VARIANTS[label][0]
        for cell, lines in cells.items():
            body += variant(lines, f"{cell}_{label}_break", negcap, loop_break=True)
        for position in POSITIONS:
            mapping = {p: (f"{cell_of(la, p)}_{label}", False) for p in POSITIONS}
            mapping[position] = (f"{cell_of(la, position)}_{label}_break", True)
            body += chain(la, f"la_{label}_break_{position}", mapping)

    top = ["iref vdd iref 50u", "rref vdd iref 1meg", "xbias iref vbn vbp vdd 0 bias",
           "vdd vdd 0 {vdd}"]
    writes = []
    for label in VARIANTS:
        top += bench(f"_{label}", f"la_{label}")
        writes.append(f"let h_{label} = v(outp_{label},outn_{label})/v(inp_{label},inn_{label})")
        writes.append(f"wrdata chain_{label}.txt h_{label}")
    for label in LOOPS:
        for position in POSITIONS:
            tag = f"_{label}_break_{position}"
            top += bench(tag, f"la{tag}", test=True)
            plus, minus = output_nets(la, position, tag)
            writes.append(f"let l{tag} = -v({plus},{minus})/v(test{tag})")
            writes.append(f"wrdata loop_{label}_{position}.txt l{tag}")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for label in VARIANTS:
        control.append(f"let cm_{label} = (v(outp_{label}) + v(outn_{label}))/2")
        control.append(f"let ma_{label} = -1000*i(vdda_{label})")
        control.append(f'echo "{label}_out_cm_v = $&cm_{label}"')
        control.append(f'echo "{label}_la_ma = $&ma_{label}"')
    control += ["ac dec 100 10meg 40g"] + writes + [".endc", ".end"]
    return "\n".join([title] + header_lines + body + top + control) + "\n"


def cell_of(la, position):
    return la[device(la, position)].split()[-1]


def output_nets(la, position, tag):
    """The bench's names of one cell's outputs in a chain copy."""
    ports = la[0].split()[2:]
    plus, minus = la[device(la, position)].split()[3:5]
    if plus in ports and minus in ports:
        return plus + tag, minus + tag
    return f"xla{tag}.{plus}", f"xla{tag}.{minus}"


def response(freq, h):
    """Gain at the lowest frequency, -3 dB bandwidth and peaking of a response."""
    freq, h = checked(freq, h)
    mag = 20 * np.log10(np.abs(h))
    gain = mag[0]
    below = np.nonzero(mag < gain - 3)[0]
    if len(below) == 0:
        raise VariantError("response has no -3 dB point in the sweep")
    i = below[0]
    f0, f1 = math.log10(freq[i - 1]), math.log10(freq[i])
    m0, m1 = mag[i - 1], mag[i]
    bw = 10 ** (f0 + (gain - 3 - m0) * (f1 - f0) / (m1 - m0))
    return {"gain_db": gain, "bw_ghz": bw / 1e9, "peaking_db": mag.max() - gain}


def loop(freq, gain):
    """DC loop gain, crossover and phase margin of a loop gain T, negative feedback at T > 0.

    The phase is unwrapped from the lowest frequency. A loop that never reaches 0 dB has
    no crossover, and its peak gain and frequency are given instead.
    """
    freq, gain = checked(freq, gain)
    if gain[0].real <= 0:
        raise VariantError("loop gain is not positive at the lowest frequency: positive feedback")
    mag = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = {"dc_db": mag[0]}
    above = mag >= 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        peak = int(np.argmax(mag))
        found.update(crossover_ghz=None, margin_deg=None, peak_db=mag[peak],
                     peak_ghz=freq[peak] / 1e9)
        return found
    i = falls[-1]
    share = mag[i] / (mag[i] - mag[i + 1])
    logf = math.log10(freq[i]) + share * (math.log10(freq[i + 1]) - math.log10(freq[i]))
    margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
    found.update(crossover_ghz=10 ** logf / 1e9, margin_deg=margin, peak_db=mag.max(),
                 peak_ghz=freq[int(np.argmax(mag))] / 1e9)
    return found


def checked(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 3:
        raise VariantError("sweep missing, too short or of unequal lengths")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise VariantError("sweep holds a non-finite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise VariantError("frequencies do not rise from above zero")
    if np.any(values == 0):
        raise VariantError("sweep holds a zero")
    return freq, values


def read_complex(path):
    table = spice.read_table(path, ["re", "im"])
    return table["x"], table["re"] + 1j * table["im"]


def main():
    corner = Corner()
    folder = corner.folder
    netlist = corner.netlist.read_text()
    levels = [f".include {ROOT / 'spice/ctle.sp'}"]
    header = [f".include {corner.header}", f".include {corner.netlist}"] + levels
    text = deck(netlist, f"LA cell variants at {corner.name}", header)

    # run the deck
    print(f"la_variants {corner.name}: one deck, {len(VARIANTS)} variants and "
          f"{len(LOOPS) * len(POSITIONS)} loop-break copies", flush=True)
    path = folder / "la_variants.sp"
    path.write_text(text)
    spice.spiceinit(folder)
    log = spice.run(path, folder)
    dc = spice.figures(log)

    # print each variant and each loop
    for label in VARIANTS:
        freq, h = read_complex(folder / f"chain_{label}.txt")
        found = response(freq, h)
        for key in ("out_cm_v", "la_ma"):
            if f"{label}_{key}" not in dc:
                raise VariantError(f"no {label}_{key} in the log")
        print(f"{label}_gain_db = {found['gain_db']:.3f}")
        print(f"{label}_bw_ghz = {found['bw_ghz']:.4f}")
        print(f"{label}_peaking_db = {found['peaking_db']:.3f}")
        print(f"{label}_out_cm_v = {dc[label + '_out_cm_v']:.4f}")
        print(f"{label}_la_ma = {dc[label + '_la_ma']:.4f}")
    for label in LOOPS:
        worst = None
        for position in POSITIONS:
            name = f"{label}_loop_{position}"
            freq, gain = read_complex(folder / f"loop_{label}_{position}.txt")
            found = loop(freq, gain)
            print(f"{name}_dc_db = {found['dc_db']:.3f}")
            if found["margin_deg"] is None:
                print(f"{label}: loop of {position} stays below 0 dB, peak {found['peak_db']:.2f} dB "
                      f"at {found['peak_ghz']:.3f} GHz")
                print(f"{name}_peak_db = {found['peak_db']:.3f}")
            else:
                print(f"{name}_crossover_ghz = {found['crossover_ghz']:.4f}")
                print(f"{name}_margin_deg = {found['margin_deg']:.2f}")
                worst = found["margin_deg"] if worst is None else min(worst, found["margin_deg"])
        if worst is not None:
            print(f"{label}_loop_margin_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (VariantError, spice.SpiceError, RuntimeError) as error:
        print(f"la_variants: {error}", file=sys.stderr)
        sys.exit(1)
