#!/usr/bin/env python3
"""ENC shares by block from a noise run's log: run after benches/noise.sp, reading $SIGNOFF_DIR/run.log.

ngspice prints each device's integrated output noise (onoise_total_r.x1.r2 for
most devices, onoise_total.m.x1.m2 for BSIM4) and its parts (_thermal, .1overf,
.id and so on). The device totals are summed in quadrature for each block, the
flicker parts too, and divided by the gain per electron that the deck printed.
"""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^onoise_total[._](\S+)\s*=\s*(\S+)\s*$")
BLOCKS = (("xdut.xcore.xcsa.", "csa"), ("xdut.xcore.xkrum", "krummenacher"), ("xdut.xcore.xinject.", "inject"),
          ("xdut.xshaper.", "shaper"), ("xdut.xcomparator.", "comparator"), ("xdetector.", "detector"))


def read(text):
    """(volts per electron, total output noise, {device: total}, {device: flicker part}) from a log."""
    per_electron = re.findall(r"^volts_per_electron\s*=\s*(\S+)\s*$", text, re.M)
    total = re.findall(r"^onoise_total\s*=\s*(\S+)\s*$", text, re.M)
    if len(per_electron) != 1 or len(total) != 1:
        raise ValueError("the log needs exactly one volts_per_electron and one onoise_total")
    values = {}
    for line in text.splitlines():
        if match := LINE.match(line):
            values[match[1].lower()] = float(match[2])
    if not values:
        raise ValueError("the log has no device noise")
    devices, flicker = {}, {}
    for name, value in values.items():
        head, _, part = _split(name)
        if part and head in values:
            if part == "1overf":
                flicker[head] = value
        else:
            devices[name] = value
    gain, output = float(per_electron[0]), float(total[0])
    if not gain > 0 or not output > 0:
        raise ValueError("volts_per_electron and onoise_total must be positive")
    return gain, output, devices, flicker


def _split(name):
    """('r.x1.r2', '_', 'thermal') for 'r.x1.r2_thermal'; the last part after . or _."""
    match = re.fullmatch(r"(.*)([._])([^._]+)", name)
    return (match[1], match[2], match[3]) if match else (name, "", "")


def block(device):
    path = device.split(".", 1)[1] if "." in device else device
    return next((label for prefix, label in BLOCKS if path.startswith(prefix)), "bench")


def shares(text):
    """{block: (ENC, flicker ENC)} in electrons, and the whole ENC, from a log's text."""
    gain, output, devices, flicker = read(text)
    found = {}
    for device, value in devices.items():
        whole, slow = found.get(block(device), (0.0, 0.0))
        found[block(device)] = (whole + value ** 2, slow + flicker.get(device, 0.0) ** 2)
    summed = math.sqrt(sum(whole for whole, _ in found.values()))
    if abs(summed / output - 1) > 0.01:
        raise ValueError(f"the devices add up to {summed:.4g} V, not the {output:.4g} V of onoise_total")
    return {name: (math.sqrt(whole) / gain, math.sqrt(slow) / gain) for name, (whole, slow) in found.items()}, output / gain


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found, whole = shares(log.read_text())
    except (OSError, ValueError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name, (share, slow) in sorted(found.items(), key=lambda item: -item[1][0]):
        print(f"enc_{name}_e = {share:.1f}")
        print(f"enc_{name}_flicker_e = {slow:.1f}")
    print(f"enc_sum_e = {whole:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
