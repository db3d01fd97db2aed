import math
import pathlib
import re


class ParamsError(ValueError):
    pass


# every name the model reads; per-band and per-trim entries carry a two-digit index
NAMES = re.compile(r"vdd|vmid|osc_(f|kc|kc2|kf|kfc|kfc2)_(0\d|1[0-5])|div_(fself|flo|fhi)_(0\d|1[0-5])|ip_up|ip_dn|ii_up|ii_dn"
                   r"|rp|crip|cint|comp_low|comp_high|pfd_reset|pfd_delay|fb_delay|pre_delay|bias_settle")
# the SystemVerilog reader takes plain decimal or exponent notation only
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def fine_gain(params, band, coarse):
    """Kf of a band (Hz/V) at a coarse voltage, from osc_kf and its coarse slope and curvature.

    A file written before Kf was measured away from vmid has no osc_kfc entries and gives osc_kf."""
    key = f"{band:02d}"
    for name in (f"osc_kf_{key}", "vmid"):
        if name not in params:
            raise ParamsError(f"the parameters lack {name}")
    slope, curvature = f"osc_kfc_{key}", f"osc_kfc2_{key}"
    if (slope in params) != (curvature in params):
        raise ParamsError(f"the parameters give only one of {slope} and {curvature}")
    offset = coarse - params["vmid"]
    value = params[f"osc_kf_{key}"] + params.get(slope, 0.0) * offset + params.get(curvature, 0.0) * offset ** 2
    if not value > 0:
        raise ParamsError(f"band {band}: Kf at coarse {coarse:.3f} V is not positive ({value:.4g} Hz/V)")
    return value


def write(params, path, header_lines=()):
    lines = []
    for line in header_lines:
        lines += [f"# {part}".rstrip() for part in line.splitlines()]
    for name, value in params.items():
        if not NAMES.fullmatch(name):
            raise ParamsError(f"{name!r} is not a parameter name")
        value = float(value)
        if not math.isfinite(value):
            raise ParamsError(f"{name} is not finite ({value})")
        lines.append(f"{name} {value!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"cannot read the parameter file {path}: {error}") from None

    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if len(words) != 2:
            raise ParamsError(f"{where}: expected a name and a value, found {line.strip()!r}")
        name, word = words
        if not NAMES.fullmatch(name):
            raise ParamsError(f"{where}: {name!r} is not a parameter name")
        if not NUMBER.fullmatch(word):
            raise ParamsError(f"{where}: {word!r} is not a number")
        value = float(word)
        if not math.isfinite(value):
            raise ParamsError(f"{where}: {name} is not finite")
        if name in params:
            raise ParamsError(f"{where}: {name} is given twice")
        params[name] = value
    if not params:
        raise ParamsError(f"{path} holds no parameters")
    return params
