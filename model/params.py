"""Model parameters of one corner"""

import json
import math
import pathlib

import numpy as np

FORMAT = "flatgain_rx model parameters, version 3"
# version 1 has no CTLE stage curves and version 2 no limited LA delay; both still load, but
# the model's LA output needs the delay
FORMATS = (FORMAT, "flatgain_rx model parameters, version 2",
           "flatgain_rx model parameters, version 1")
SLICERS = ("d0", "d1", "e0", "e1")
PHASE_TABLES = ("data_rise_s", "data_fall_s", "edge_rise_s", "edge_fall_s")

# every entry that the model reads, with its length (None: any length of two or more)
SHAPE = {
    ("corner", "name"): "text",
    ("corner", "vdd_v"): 1,
    ("corner", "temp_c"): 1,
    ("ac", "freqs_hz"): None,
    ("ac", "ctle_re"): ("codes", 8),
    ("ac", "ctle_im"): ("codes", 8),
    ("ac", "la_re"): "freqs",
    ("ac", "la_im"): "freqs",
    ("ac", "zin_re"): "freqs",
    ("ac", "zin_im"): "freqs",
    ("ac", "c_tx_f"): 1,
    ("la_static", "x_v"): None,
    ("la_static", "y_v"): "la",
    ("slicer", "aperture_s"): 4,
    ("slicer", "offset_v"): 4,
    ("dac", "step_v"): 8,
    ("dac", "zero_v"): 8,
    ("pi", "data_rise_s"): 64,
    ("pi", "data_fall_s"): 64,
    ("pi", "edge_rise_s"): 64,
    ("pi", "edge_fall_s"): 64,
    ("pi", "data_latency_s"): 64,
    ("pi", "edge_latency_s"): 64,
    ("word", "clk250_delay_s"): 1,
    ("word", "clk250_phase"): 1,
}

# entries of version 2 alone
CTLE_SHAPE = {
    ("ac", "ctle1_re"): ("codes", 8),
    ("ac", "ctle1_im"): ("codes", 8),
    ("ctle_static", "x_v"): None,
    ("ctle_static", "y1_v"): ("ctle", 8),
    ("ctle_static", "y2_v"): ("ctle", 8),
}

# entries of version 3 alone
LA_DELAY_SHAPE = {
    ("la_delay", "limited_delay_s"): 1,
    ("la_delay", "output_tau_s"): 1,
    ("la_delay", "output_delay_s"): 1,
    ("la_delay", "source"): "text",
}


class ParamsError(ValueError):
    pass


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(value)
    if isinstance(value, (np.integer, int)):
        return int(value)
    return value


def check(params):
    """Raise ParamsError unless params holds every entry with its shape and finite values."""
    if not isinstance(params, dict) or params.get("format") not in FORMATS:
        raise ParamsError(f"not a parameter file of the format '{FORMAT}'")
    shapes = (SHAPE | (CTLE_SHAPE if has_ctle_curves(params) else {})
              | (LA_DELAY_SHAPE if has_la_delay(params) else {}))
    freqs = None
    for (group, name), shape in shapes.items():
        if not isinstance(params.get(group), dict) or name not in params[group]:
            raise ParamsError(f"missing {group}.{name}")
        value = params[group][name]
        if shape == "text":
            if not isinstance(value, str) or not value:
                raise ParamsError(f"{group}.{name} must be a non-empty text")
            continue
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ParamsError(f"{group}.{name} is not numeric") from None
        if not np.all(np.isfinite(array)):
            raise ParamsError(f"{group}.{name} holds a non-finite value")
        if shape == 1:
            if array.ndim != 0:
                raise ParamsError(f"{group}.{name} must be one number")
        elif shape is None:
            if array.ndim != 1 or array.size < 2:
                raise ParamsError(f"{group}.{name} must be a list of two or more")
        elif shape == "freqs":
            if array.shape != (len(params["ac"]["freqs_hz"]),):
                raise ParamsError(f"{group}.{name} does not match ac.freqs_hz")
        elif shape == "la":
            if array.shape != (len(params["la_static"]["x_v"]),):
                raise ParamsError(f"{group}.{name} does not match la_static.x_v")
        elif isinstance(shape, tuple) and shape[0] == "ctle":
            if array.shape != (shape[1], len(params["ctle_static"]["x_v"])):
                raise ParamsError(f"{group}.{name} must be {shape[1]} rows over ctle_static.x_v")
        elif isinstance(shape, tuple):
            if array.shape != (shape[1], len(params["ac"]["freqs_hz"])):
                raise ParamsError(f"{group}.{name} must be {shape[1]} rows over ac.freqs_hz")
        elif array.shape != (shape,):
            found = "one number" if array.ndim == 0 else f"shape {array.shape}"
            raise ParamsError(f"{group}.{name} must hold {shape} numbers, not {found}")
        if name == "freqs_hz":
            freqs = array
    if np.any(np.diff(freqs) <= 0) or np.any(np.diff(params["la_static"]["x_v"]) <= 0):
        raise ParamsError("ac.freqs_hz and la_static.x_v must increase")
    if has_ctle_curves(params) and np.any(np.diff(params["ctle_static"]["x_v"]) <= 0):
        raise ParamsError("ctle_static.x_v must increase")
    period = 1e-9
    for name in PHASE_TABLES:
        table = np.asarray(params["pi"][name])
        if np.any(table < 0) or np.any(table >= period):
            raise ParamsError(f"pi.{name} must lie within one clock period")
    for name in ("data_latency_s", "edge_latency_s"):
        latency = np.asarray(params["pi"][name])
        if np.any(latency <= 0) or np.any(latency >= 20e-9):
            raise ParamsError(f"pi.{name} must lie between 0 and 20 ns at every code")
    if has_la_delay(params):
        for name in ("limited_delay_s", "output_delay_s"):
            if not abs(params["la_delay"][name]) < 1e-9:
                raise ParamsError(f"la_delay.{name} must lie within one clock period of zero")
        if not 0 <= params["la_delay"]["output_tau_s"] < 1e-9:
            raise ParamsError("la_delay.output_tau_s must lie from 0 to 1 ns")
    return params


def has_ctle_curves(params):
    return params.get("format") in FORMATS[:2]


def has_la_delay(params):
    return params.get("format") == FORMAT


def save_params(path, params):
    """Write params as JSON after checking them."""
    params = _plain(params)
    check(params)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path


def load_params(path):
    """Read and check a parameter file; raise ParamsError on a missing or garbled one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")
    try:
        params = json.loads(path.read_text(), parse_constant=lambda name: math.nan)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    return check(params)


def with_slicer_offsets(values, offsets_v):
    """Copy of values whose d0, d1, e0 and e1 offsets (V at each slicer's input) are offsets_v."""
    if len(offsets_v) != len(SLICERS):
        raise ParamsError("one offset for each of " + ", ".join(SLICERS))
    values = json.loads(json.dumps(_plain(values)))
    values["slicer"]["offset_v"] = [float(value) for value in offsets_v]
    return check(values)


def main(argv):
    """Check a corner run's parameter file and copy it, saying what generated it.

    With --slicer-offsets-mv D0 D1 E0 E1 first, the copy is a study case
    with those slicer offsets in place of the measured ones.
    """
    import sys
    offsets = None
    if len(argv) == 8 and argv[1] == "--slicer-offsets-mv":
        try:
            offsets = [float(value) * 1e-3 for value in argv[2:6]]
        except ValueError:
            offsets = None
        argv = argv[:1] + argv[6:]
        if offsets is None:
            print("slicer offsets must be numbers in mV", file=sys.stderr)
            return 2
    if len(argv) != 3:
        print("usage: python3 -m model.params [--slicer-offsets-mv D0 D1 E0 E1] RUN_FILE COPY",
              file=sys.stderr)
        return 2
    values = load_params(argv[1])
    if offsets is not None:
        values = with_slicer_offsets(values, offsets)
        values["generated"] = (f"study case written by python3 -m model.params "
                               f"--slicer-offsets-mv {' '.join(as_mv(offsets))} from {argv[1]}")
        save_params(argv[2], values)
        print(f"study parameters with slicer offsets {', '.join(as_mv(offsets))} mV "
              f"written to {argv[2]}")
        return 0
    values["generated"] = ("generated by make params: signoff sim signoff/lane.toml model "
                           f"--corner {values['corner']['name']} runs the block runs of "
                           "benches/corner.py and this is a copy of their parameter file")
    save_params(argv[2], values)
    print(f"model parameters of corner {values['corner']['name']} copied to {argv[2]}")
    return 0


def as_mv(offsets_v):
    return [f"{value * 1e3:g}" for value in offsets_v]


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv))
