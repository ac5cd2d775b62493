# ------------------------------------------------------------------------------
# params.py  --  model parameters from the block benches
# ------------------------------------------------------------------------------
"""load(path) reads 'name = value' lines, as the tuning and gm_noise benches print
them, and returns Parameters; `python3 -m model.params FILE` checks a file."""

import math
import re
import sys
from dataclasses import dataclass

from model.cco import Cco

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
REQUIRED = ("fnom_mhz", "kvco_mhz_per_mv", "delay_ns", "hd3_db", "vn_nv_rthz")


class ParameterError(Exception):
    pass


@dataclass
class Parameters:
    fnom_mhz:        float
    kvco_mhz_per_mv: float
    delay_ns:        float
    hd3_db:          float
    vn_nv_rthz:      float
    hd3_deg:         float = 180.0

    def cco(self, phase_deg, frame_edge, noise=None, start_phase=0.0, **changes):
        """A Cco at these parameters; changes overrides fnom or kvco in Hz and Hz/V."""
        values = dict(fnom=self.fnom_mhz * 1e6, kvco=self.kvco_mhz_per_mv * 1e9,
                      delay=self.delay_ns * 1e-9, hd3_db=self.hd3_db, hd3_deg=self.hd3_deg)
        values.update(changes)
        return Cco(phase_deg=phase_deg, frame_edge=frame_edge, noise=noise,
                   start_phase=start_phase, **values)


def parse(text, source="parameters"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split("#", 1)[0].strip()
        if not stripped:
            continue
        match = LINE.match(stripped)
        if not match:
            raise ParameterError(f"{source}:{number}: not a 'name = value' line: {line.strip()}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ParameterError(f"{source}:{number}: {name} is not a number: {text_value}") from None
        if not math.isfinite(value):
            raise ParameterError(f"{source}:{number}: {name} is not finite")
        values[name] = value
    return values


def from_values(values, source="parameters"):
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    for name in REQUIRED:
        if not math.isfinite(values[name]):
            raise ParameterError(f"{source}: {name} is not finite")
    if values["fnom_mhz"] <= 0 or values["kvco_mhz_per_mv"] <= 0 or values["vn_nv_rthz"] < 0:
        raise ParameterError(f"{source}: fnom_mhz and kvco_mhz_per_mv must be positive, "
                             "vn_nv_rthz not negative")
    known = {name: values[name] for name in Parameters.__dataclass_fields__ if name in values}
    return Parameters(**known)


def write_figures(values, stream=sys.stdout):
    """Figures as 'name = value' lines, the form that load and signoff read."""
    for name, value in values.items():
        stream.write(f"{name} = {value:.6g}\n")


def load(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    return from_values(parse(text, path), path)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.params FILE", file=sys.stderr)
        return 2
    try:
        parameters = load(arguments[0])
    except ParameterError as error:
        print(f"model.params: {error}", file=sys.stderr)
        return 1
    write_figures(parameters.__dict__)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
