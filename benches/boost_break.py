#!/usr/bin/env python3
"""Phase margin of each cascode boost loop, broken at the boost's output inside the closed CSA loop."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

CELLS = ROOT / "cells"
LIBRARY = ROOT / "benches" / "lib"

# loop name, the boost's output net, its cascode and its boost device
LOOPS = (("boost_out", "gate_out", "xmcn_out", "xmboost_out"),
         ("boost_ref", "gate_ref", "xmcn_ref", "xmboost_ref"))
CSA, CORE = "olecs_csa", "olecs_core"
BROKEN = "_boost_break"
CORE_NETS = {"vdd": "vdd", "vss": "0", "in": "in", "csa_out": "csa_out", "vref_csa": "vref_csa",
             "vref_krum": "vref_krum", "ibias_csa": "ibias_csa", "ibias_krum": "ibias_krum",
             "strobe": "strobe", "vinj_lo": "vinj_lo", "vinj_hi": "vinj_hi"}


class BreakError(Exception):
    pass


def cascode_side(net):
    return f"{net}_cascode"


def break_ports():
    return [name for _, net, _, _ in LOOPS for name in (net, cascode_side(net))]


def subcircuit(text, name):
    """Header and element lines of one .subckt, with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", re.split(r";|\s\$\s", line)[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BreakError(f"{len(starts)} definitions of .subckt {name}")
    end = next((index for index in range(starts[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)),
               None)
    if end is None:
        raise BreakError(f".subckt {name} has no .ends")
    return lines[starts[0]].split(), lines[starts[0] + 1:end]


def ports_of(header):
    """Port names of a .subckt header and the index of the first word after them."""
    after = next((index for index, word in enumerate(header)
                  if index > 1 and ("=" in word or word.lower() == "params:")), len(header))
    return [word.lower() for word in header[2:after]], after


def renamed(header, name):
    """The header with the break's nets added as ports and the subcircuit renamed."""
    _, after = ports_of(header)
    return " ".join([header[0], name, *header[2:after], *break_ports(), *header[after:]])


def terminals(line):
    """Nodes and model of an X instance line."""
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    return [word.lower() for word in words[:-1]], words[-1].lower()


def find(lines, instance):
    found = [index for index, line in enumerate(lines) if line.split()[0].lower() == instance]
    if len(found) != 1:
        raise BreakError(f"{len(found)} instances named {instance} in {CSA}")
    return found[0]


def tokens(lines):
    return {word.lower() for line in lines for word in line.split()}


def broken_csa(text):
    """olecs_csa with each cascode's gate moved off its boost's output onto a net of its own, both as ports."""
    header, lines = subcircuit(text, CSA)
    ports, _ = ports_of(header)
    used = tokens(lines) | set(ports)
    for _, net, cascode, boost in LOOPS:
        nodes, _ = terminals(lines[find(lines, boost)])
        if not nodes or nodes[0] != net:
            raise BreakError(f"{boost} does not drive {net}")
        index = find(lines, cascode)
        nodes, _ = terminals(lines[index])
        if len(nodes) != 4 or nodes[1] != net:
            raise BreakError(f"the gate of {cascode} is not on {net}")
        if net in ports or cascode_side(net) in used:
            raise BreakError(f"{net} is already a port of {CSA}, or {cascode_side(net)} is taken")
        words = lines[index].split()
        words[2] = cascode_side(net)
        lines[index] = " ".join(words)
    return [renamed(header, CSA + BROKEN), *lines, f".ends {CSA}{BROKEN}"]


def broken_core(text):
    """olecs_core around the broken CSA, with the break's nets brought out as ports."""
    header, lines = subcircuit(text, CORE)
    ports, _ = ports_of(header)
    instances = [index for index, line in enumerate(lines) if line[0] in "xX" and terminals(line)[1] == CSA]
    if len(instances) != 1:
        raise BreakError(f"{len(instances)} instances of {CSA} in {CORE}")
    if set(break_ports()) & (tokens(lines) | set(ports)):
        raise BreakError(f"{CORE} already has a net named as the break")
    words = lines[instances[0]].split()
    model = [index for index, word in enumerate(words) if index and "=" not in word and word.lower() != "params:"][-1]
    lines[instances[0]] = " ".join(words[:model] + break_ports() + [CSA + BROKEN] + words[model + 1:])
    return ports, [renamed(header, CORE + BROKEN), *lines, f".ends {CORE}{BROKEN}"]


def copy(loop, net, core_ports):
    """The closed CSA loop for one break, with its own supply and bench references."""
    unknown = [port for port in core_ports if port not in CORE_NETS]
    if unknown:
        raise BreakError(f"{CORE} has a port {unknown[0]} that this bench does not connect")
    outside = {}
    for _, other, _, _ in LOOPS:
        if other == net:
            outside[other], outside[cascode_side(other)] = f"amp_{loop}", f"fb_{loop}"
        else:
            outside[other] = outside[cascode_side(other)] = f"{other}_{loop}"
    connected = [CORE_NETS[port] if CORE_NETS[port] == "0" else f"{CORE_NETS[port]}_{loop}" for port in core_ports]
    return [
        f"* CSA loop with the detector, broken at {net}",
        f"Vsupply_{loop} supply_{loop} 0 {{vdd}}",
        f"Rsupply_{loop} supply_{loop} vdd_{loop} 1",
        f"Xbias_{loop} vdd_{loop} vref_csa_{loop} vref_krum_{loop} vref_sh_{loop} vth_{loop} vinj_lo_{loop}",
        f"+ vinj_hi_{loop} ibias_csa_{loop} ibias_krum_{loop} ibias_sh_{loop} ibias_cmp_{loop} olecs_bench_bias",
        f"Vdet_{loop} vdet_{loop} 0 5",
        f"Xdetector_{loop} in_{loop} vdet_{loop} olecs_detector ileak=5n cdet=20p",
        f"Rstrobe_{loop} strobe_{loop} 0 100",
        f"Xcore_{loop} {' '.join(connected)}",
        f"+ {' '.join(outside[port] for port in break_ports())} {CORE}{BROKEN}",
        f"Vbreak_{loop} fb_{loop} amp_{loop} dc 0 ac 0",
        f"Ibreak_{loop} 0 fb_{loop} dc 0 ac 0",
        f"Xshaper_{loop} vdd_{loop} 0 csa_out_{loop} shout_{loop} vref_sh_{loop} ibias_sh_{loop} olecs_shaper",
        f"Xcomparator_{loop} vdd_{loop} 0 shout_{loop} vth_{loop} hit_{loop} ibias_cmp_{loop} olecs_comparator",
        f"Cwire_in_{loop} in_{loop} 0 20f",
        f"Cwire_csa_out_{loop} csa_out_{loop} 0 40f",
        f"Cshout_{loop} shout_{loop} 0 5.04p",
        f"Chit_{loop} hit_{loop} 0 25f",
        ""]


def deck(header, netlist, csa_text, core_text):
    csa = broken_csa(csa_text)
    core_ports, core = broken_core(core_text)
    loops = " ".join(loop for loop, _, _, _ in LOOPS)
    saved = " ".join(f"v(amp_{loop}) v(fb_{loop}) i(vbreak_{loop})" for loop, _, _, _ in LOOPS)
    return "\n".join([
        f"* Cascode boost loops broken at the boost's output at {os.environ.get('SIGNOFF_CORNER', 'one corner')}",
        f".include {header}", f".include {netlist}",
        *(f".include {CELLS / name}" for name in ("krummenacher.sp", "inject.sp")),
        *(f".include {LIBRARY / name}" for name in ("detector.sp", "bias.sp")),
        "", "* CSA and core from cells/, each cascode gate on a net of its own", *csa, "", *core, "",
        *(line for loop, net, _, _ in LOOPS for line in copy(loop, net, core_ports)),
        ".control", "set num_threads=1", f"set loops = ( {loops} )",
        f"set names = ( {' '.join(f'{loop}_pm_deg' for loop, _, _, _ in LOOPS)} )",
        f"save {saved}", ".endc",
        f".include {LIBRARY / 'loopgain.sp'}", ".end", ""])


def figures(log):
    """Margin in degrees and crossover in MHz of every loop from loopgain.sp's lines; each must be there once."""
    found = {}
    for loop, _, _, _ in LOOPS:
        for name, key in ((f"{loop}_pm_deg", f"{loop}_pm_deg"), (f"crossover_{loop}", f"{loop}_crossover_mhz")):
            lines = re.findall(rf"^{name}\s*=(.*)$", log, re.M)
            if len(lines) != 1:
                raise BreakError(f"{len(lines)} lines of {name} in the log")
            try:
                value = float(lines[0])
            except ValueError:
                raise BreakError(f"{name} is not a number: '{lines[0].strip()}'") from None
            if not math.isfinite(value):
                raise BreakError(f"{name} is not a number: '{lines[0].strip()}'")
            found[key] = value / 1e6 if key.endswith("_mhz") else value
        if found[f"{loop}_crossover_mhz"] <= 0:
            raise BreakError(f"loop {loop} has no crossover")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    (CELLS / "csa.sp").read_text(), (CELLS / "olecs_core.sp").read_text())
    except BreakError as error:
        raise SystemExit(f"boost_break: {error}")
    (folder / "boost_break.sp").write_text(text)
    log = model_bench.run_decks(folder, ["boost_break"])["boost_break"]
    try:
        found = figures(log)
    except BreakError as error:
        raise SystemExit(f"boost_break: {error}, see {folder / 'boost_break.log'}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
