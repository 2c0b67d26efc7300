#!/usr/bin/env python3
"""Supply rejection from vdd to shout split into bias families whose responses add up to the whole."""

import cmath
import fnmatch
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import boost_break  # noqa: E402
import model as model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

# Families of the core's vdd connections, by core net (shell patterns allowed)
# An element on vdd goes to the first family that owns any of its other nets, else to rest.
# The tail stack comes first because its replica diode gates the boost loads and the follower's
# current source, and the mirror, with its cascode bias, before the follower because the bias
# diode gates the ncasc source. Split from their gate bias, those show large paths that cancel.
CORE_FAMILIES = (
    ("tail", ("xcsa_pbias", "xcsa_refc", "xcsa_tcdiode", "xcsa_tc1", "xcsa_tc2", "xcsa_tc3", "xcsa_tcasc",
              "xcsa_tail_top", "xcsa_tail", "xcsa_ts1", "xcsa_ts2", "xcsa_psrc", "xcsa_tcs")),
    ("reference", ("ibias_csa", "xcsa_nb*", "xcsa_nbias")),
    ("mirror", ("xcsa_high", "xcsa_load_out", "xcsa_load_ref", "xcsa_mirror", "xcsa_mid_out", "xcsa_lsrc_out", "xcsa_lsrc_ref", "xcsa_pbsrc", "xcsa_pbx", "xcsa_pcasc",
                "xcsa_pcasc2")),
    ("fold", ("xcsa_fold_ref", "xcsa_fold_out")),
    ("boost", ("xcsa_bbias", "xcsa_gate_out", "xcsa_gate_ref")),
    ("follower", ("xcsa_fbias", "xcsa_fdrain", "xcsa_ncdiode", "xcsa_nc1", "xcsa_nc2", "xcsa_nc3",
                  "xcsa_ncasc")),
    ("krummenacher", ("xkrum_*", "ibias_krum")),
    ("injection", ("xinject_*", "strobe", "vinj_lo", "vinj_hi")),
    ("wiring", ("in", "csa_out", "vref_csa", "vref_krum")),
)

# blocks of the channel subcircuit, by instance
BLOCK_FAMILIES = (("shaper", "xshaper"), ("comparator", "xcomparator"))

# bench current sources, by the bias pin they feed
BENCH_FAMILIES = (
    ("bench_csa", ("ibias_csa",)),
    ("bench_krum", ("ibias_krum",)),
    ("bench_sh", ("ibias_sh",)),
    ("bench_cmp", ("ibias_cmp",)),
)

REST = "rest"
WHOLE = "channel"
SUPPLY = "vdd"
FREQUENCIES = (("100k", 1e5), ("1meg", 1e6))
# one point a decade, because ngspice's lin 2 from 100k to 1meg gives a single point
AC = "ac dec 1 100k 1meg"
SUM_LIMIT_DB = 0.05
# ngspice's notes on stderr can land inside a line of its stdout, so the figures go to a file
RESULTS = "psrr_split.txt"
CORE, CHANNEL, BIAS = "olecs_core", "olecs", "olecs_bench_bias"
SPLIT_CORE = "olecs_core_split"
LIBRARY = ROOT / "benches" / "lib"
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "i": 2, "l": 2, "r": 2, "v": 2, "m": 4}
RESERVED = (WHOLE, "largest", "cancellation", "sum")


class SplitError(Exception):
    pass


# netlists

def element(line):
    """Name, nodes and the rest of the words of one element line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        nodes, _ = boost_break.terminals(line)
    elif kind in NODE_COUNTS:
        nodes = [word.lower() for word in words[1:1 + NODE_COUNTS[kind]]]
    else:
        raise SplitError(f"no terminals known for element {words[0]}")
    return words[0], nodes, words[1 + len(nodes):]


def subcircuit(text, name):
    try:
        header, lines = boost_break.subcircuit(text, name)
    except boost_break.BreakError as error:
        raise SplitError(str(error)) from None
    if any(re.match(r"\.subckt\s", line, re.I) for line in lines):
        raise SplitError(f".subckt {name} has no .ends before the next .subckt")
    return header, lines


def flatten(text, top):
    """Ports and elements of .subckt top with every subcircuit that text defines expanded in place.

    The net n inside instance X becomes x_n, as in the extracted core.
    """
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    header, lines = subcircuit(text, top)
    ports, _ = boost_break.ports_of(header)
    flat = []

    def expand(lines, prefix, nets, stack):
        for line in lines:
            name, nodes, rest = element(line)
            mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
            model = rest[0].lower() if name[0] in "xX" else ""
            if model not in defined:
                flat.append((f"{name[0]}_{prefix}{name}".lower() if prefix else name.lower(), mapped, rest))
                continue
            if model in stack:
                raise SplitError(f".subckt {model} instantiates itself")
            inner_header, inner_lines = subcircuit(text, model)
            inner_ports, after = boost_break.ports_of(inner_header)
            if after < len(inner_header) or len(rest) > 1:
                raise SplitError(f"{name} passes parameters to {model}, which the flattening does not handle")
            if len(inner_ports) != len(mapped):
                raise SplitError(f"{name} has {len(mapped)} nodes where {model} has {len(inner_ports)} ports")
            expand(inner_lines, f"{prefix}{name.lower()}_", dict(zip(inner_ports, mapped)), stack + (model,))

    expand(lines, "", {port: port for port in ports}, (top,))
    names = [name for name, _, _ in flat]
    if len(set(names)) != len(names):
        raise SplitError(f"the flattened {top} has two elements of one name")
    return ports, flat


def owner(nets, families):
    """The first family with a pattern that matches any of nets, or rest."""
    return next((family for family, patterns in families
                 if any(fnmatch.fnmatchcase(net, pattern) for net in nets for pattern in patterns)), REST)


def assign(elements, families):
    """{element name: family} for every element with a terminal on vdd.

    A net that no pattern names (the extraction leaves a net unnamed where two are alike, as the
    tail's two degenerated sources are) takes the family of the first element on it that a
    pattern places, so that a resistor from vdd to such a net goes with the devices it feeds.
    """
    grounds = (SUPPLY, "vss", "0")
    inherited = {}
    for _, nodes, _ in elements:
        family = owner([node for node in nodes if node not in grounds], families)
        if family == REST:
            continue
        for node in nodes:
            if node not in grounds and owner([node], families) == REST:
                inherited.setdefault(node, family)
    chosen = {}
    for name, nodes, _ in elements:
        if SUPPLY not in nodes:
            continue
        family = owner([node for node in nodes if node != SUPPLY], families)
        if family == REST:
            family = next((inherited[node] for node in nodes if node in inherited), REST)
        chosen[name] = family
    return chosen


def moved(elements, chosen):
    """Element lines with each vdd terminal on its family's supply."""
    return [" ".join([name, *(f"{SUPPLY}_{chosen[name]}" if node == SUPPLY and name in chosen else node
                              for node in nodes), *rest]) for name, nodes, rest in elements]


def parsed(text, name):
    header, lines = subcircuit(text, name)
    return header, [element(line) for line in lines]


def channel_split(text, core_model):
    """The channel subcircuit around the split core, with each block's vdd on its family's supply."""
    header, elements = parsed(text, CHANNEL)
    cores = [name for name, _, rest in elements if name[0] in "xX" and rest[0].lower() == CORE]
    if len(cores) != 1:
        raise SplitError(f"{len(cores)} instances of {CORE} in {CHANNEL}")
    blocks = dict((instance, family) for family, instance in BLOCK_FAMILIES)
    missing = set(blocks) - {name.lower() for name, _, _ in elements}
    if missing:
        raise SplitError(f"no instance {sorted(missing)[0]} in {CHANNEL}")
    chosen = {name: blocks.get(name.lower(), REST) for name, nodes, _ in elements
              if SUPPLY in nodes and name not in cores}
    elements = [(name, nodes, [core_model, *rest[1:]] if name in cores else rest) for name, nodes, rest in elements]
    return header, elements, chosen


def psrr_lines(text):
    """The psrr bench's parameters and supply, so that the whole is its figure."""
    lines = [line for line in text.splitlines() if re.match(r"\.param\s|[VR]supply\s", line, re.I)]
    for name in ("Vsupply supply 0", "Rsupply supply vdd"):
        if not any(line.lower().startswith(name.lower()) for line in lines):
            raise SplitError(f"the psrr bench has no '{name} ...' line")
    return lines


# deck

def check_families():
    names = [family for family, _ in CORE_FAMILIES + BLOCK_FAMILIES + BENCH_FAMILIES]
    for name in names + [REST]:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in RESERVED:
            raise SplitError(f"family name '{name}' is not a plain lower-case name or is taken by a figure")
    if len(set(names)) != len(names) or REST in names:
        raise SplitError("two families have one name")
    for family, patterns in CORE_FAMILIES + BENCH_FAMILIES:
        if any(fnmatch.fnmatchcase(net, pattern) for net in (SUPPLY, "vss", "0") for pattern in patterns):
            raise SplitError(f"family {family} claims a supply net")
    return names + [REST]


def deck(header, netlist, core_text, channel_text, bias_text, psrr_text, corner="one corner"):
    """The deck's text and {family: [(element, nodes)]} for every family, in the order of the runs."""
    order = check_families()
    core_ports, core = flatten(core_text, CORE)
    taken = {node for _, nodes, _ in core for node in nodes}
    if any(f"{SUPPLY}_{family}" in taken for family in order):
        raise SplitError(f"{CORE} has a net named like a family's supply")
    core_chosen = assign(core, CORE_FAMILIES)
    channel_header, channel, channel_chosen = channel_split(channel_text, SPLIT_CORE)
    bias_header, bias = parsed(bias_text, BIAS)
    bias_chosen = assign(bias, BENCH_FAMILIES)

    members = {family: [] for family in order}
    for elements, chosen in ((core, core_chosen), (channel, channel_chosen), (bias, bias_chosen)):
        for name, nodes, _ in elements:
            if name in chosen:
                members[chosen[name]].append((name, nodes))
    runs = [family for family in order if members[family]]
    if not runs:
        raise SplitError("no element of the channel is on vdd")

    control = [".control", "set num_threads=1", "save v(shout)"]
    for index, run in enumerate([WHOLE, *runs]):
        if index == 1:
            control.append("alter vsupply acmag = 0")
        if index > 1:
            control.append(f"alter vfam_{runs[index - 2]} acmag = 0")
        if index:
            control.append(f"alter vfam_{run} acmag = 1")
        control += [AC, f'echo "run {run} $curplot" >> {RESULTS}']
        for point, (label, _) in enumerate(FREQUENCIES):
            control += [f"let {run}_re_{label} = real(v(shout)[{point}])",
                        f"let {run}_im_{label} = imag(v(shout)[{point}])"]
        printed = [f"{run}_{part}_{label}" for label, _ in FREQUENCIES for part in ("re", "im")]
        if run == WHOLE:
            control += [f"let frequency_{label} = real(frequency[{point}])"
                        for point, (label, _) in enumerate(FREQUENCIES)]
            printed += [f"frequency_{label}" for label, _ in FREQUENCIES]
        control.append(f"print {' '.join(printed)} >> {RESULTS}")
    control.append(".endc")

    text = "\n".join([
        f"* Supply rejection from vdd to shout split into bias families at {corner}",
        f".include {header}", f".include {netlist}",
        *(f".include {LIBRARY / name}" for name in ("detector.sp", "harness.sp")),
        "", "* the psrr bench's supply and parameters", *psrr_lines(psrr_text),
        "", "* family supplies in series with vdd",
        ".global " + " ".join(f"{SUPPLY}_{run}" for run in runs),
        *(f"Vfam_{run} {SUPPLY}_{run} {SUPPLY} dc 0 ac 0" for run in runs),
        "", f"* {CORE} flat, every vdd connection on its family's supply",
        f".subckt {SPLIT_CORE} {' '.join(core_ports)}", *moved(core, core_chosen), f".ends {SPLIT_CORE}",
        "", "* channel with the blocks on their own supplies",
        " ".join(channel_header), *moved(channel, channel_chosen), f".ends {CHANNEL}",
        "", "* bench references with each current source on its own supply",
        " ".join(bias_header), *moved(bias, bias_chosen), f".ends {BIAS}",
        "", *control, ".end", ""])
    return text, members


# figures

def responses(text, runs):
    """{run: (response at 100 kHz, at 1 MHz)} from the deck's results; each run must have its own AC plot."""
    plots = {}
    for run in runs:
        found = re.findall(rf"^run {re.escape(run)} (\S+)[ \t]*$", text, re.M)
        if len(found) != 1:
            raise SplitError(f"{len(found)} AC runs of {run} in the results")
        plots[run] = found[0]
    if len(set(plots.values())) != len(plots):
        raise SplitError("two runs left one AC plot, so an analysis failed")
    names = [f"{run}_{part}_{label}" for run in runs for label, _ in FREQUENCIES for part in ("re", "im")]
    try:
        values = fit.read_figures(text, names + [f"frequency_{label}" for label, _ in FREQUENCIES])
    except fit.FitError as error:
        raise SplitError(str(error)) from None
    for label, hertz in FREQUENCIES:
        if abs(values[f"frequency_{label}"] / hertz - 1) > 1e-6:
            raise SplitError(f"the AC point for {label} is at {values[f'frequency_{label}']:g} Hz")
    return {run: tuple(complex(values[f"{run}_re_{label}"], values[f"{run}_im_{label}"]) for label, _ in FREQUENCIES)
            for run in runs}


def rejection_db(response):
    if response == 0 or not cmath.isfinite(response):
        raise SplitError(f"response {response} has no rejection in dB")
    return -20 * math.log10(abs(response))


def figures(found, families):
    """Rejections in dB of the whole and of each family, the largest path, the cancellation and the sum's error.

    sum_error_db is 20 log(1 + |sum - whole| / |whole|), which bounds the difference of the two
    magnitudes in dB and also catches a sum with the right size and the wrong phase.
    """
    if not families:
        raise SplitError("no family took any element")
    whole = found[WHOLE]
    result, errors = {}, []
    for point, (label, _) in enumerate(FREQUENCIES):
        result[f"{WHOLE}_db_{label}"] = rejection_db(whole[point])
    for family in families:
        for point, (label, _) in enumerate(FREQUENCIES):
            result[f"{family}_db_{label}"] = rejection_db(found[family][point])
    for point, (label, _) in enumerate(FREQUENCIES):
        largest = min(result[f"{family}_db_{label}"] for family in families)
        result[f"largest_db_{label}"] = largest
        result[f"cancellation_db_{label}"] = result[f"{WHOLE}_db_{label}"] - largest
        total = sum(found[family][point] for family in families)
        errors.append(20 * math.log10(1 + abs(total - whole[point]) / abs(whole[point])))
    result["sum_error_db"] = max(errors)
    return result


def table(found, members):
    """Plain text table of every run: elements, rejection in dB and phase in degrees at each frequency."""
    runs = [family for family, elements in members.items() if elements]
    total = tuple(sum(found[family][point] for family in runs) for point in range(len(FREQUENCIES)))
    rows = [(family, str(len(members[family])), found[family]) for family in runs]
    rows += [("sum", "", total), (WHOLE, "", found[WHOLE])]
    lines = [f"{'family':<14}{'elements':>9}" + "".join(f"  {'dB ' + label:>10}  {'deg ' + label:>10}"
                                                       for label, _ in FREQUENCIES)]
    for name, count, values in rows:
        lines.append(f"{name:<14}{count:>9}" + "".join(
            f"  {-20 * math.log10(abs(value)) if value else math.inf:10.3f}  {math.degrees(cmath.phase(value)):10.2f}"
            for value in values))
    lines += [f"{family:<14}{0:>9}  not run" for family, elements in members.items() if not elements]
    lines += [f"{REST} takes {name} ({' '.join(nodes)})" for name, nodes in members[REST]]
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        text, members = deck(header, netlist, Path(netlist).read_text(), (ROOT / "cells" / "olecs.sp").read_text(),
                             (LIBRARY / "bias.sp").read_text(), (ROOT / "benches" / "psrr.sp").read_text(),
                             os.environ.get("SIGNOFF_CORNER", "one corner"))
    except SplitError as error:
        raise SystemExit(f"psrr_split: {error}")
    (folder / "psrr_split.sp").write_text(text)
    (folder / RESULTS).unlink(missing_ok=True)
    model_bench.run_decks(folder, ["psrr_split"])

    families = [family for family, elements in members.items() if elements]
    try:
        if not (folder / RESULTS).exists():
            raise SplitError(f"ngspice wrote no {RESULTS}")
        found = responses((folder / RESULTS).read_text(), [WHOLE, *families])
        result = figures(found, families)
    except SplitError as error:
        raise SystemExit(f"psrr_split: {error}, see {folder / 'psrr_split.log'}")
    print(table(found, members))
    if result["sum_error_db"] > SUM_LIMIT_DB:
        raise SystemExit(f"psrr_split: the families add up to the whole only within {result['sum_error_db']:.4f} dB "
                         f"(at most {SUM_LIMIT_DB} dB), so some vdd connection was not moved")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
