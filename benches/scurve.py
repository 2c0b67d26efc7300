#!/usr/bin/env python3
"""S-curve: 50% points of the transistor channel by bisection of the strobe step, and the model's counted width."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402
import model_fit  # noqa: E402
import scurve  # noqa: E402

THRESHOLDS_MV = (50, 80)
STEP_RANGE_MV = (0, 200)
ROUNDS = 11
RESOLUTION_MV = 0.2
ELECTRONS_PER_FC = 1e-15 / 1.602177e-19

# the model's counted s-curve, centred on the transistors' 50% point
MODEL_SPAN_FC = 0.5
MODEL_POINTS = 21
MODEL_EVENTS = 150


def deck(header, netlist):
    lines = [
        *model_bench.channel_lines(f"* S-curve bisection at {os.environ.get('SIGNOFF_CORNER', 'one corner')}",
                                   header, netlist, ("detector.sp", "bias.sp", "harness.sp", "measures.sp")),
        "Vmim mim 0 dc 0 ac 1", "Xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
        ".param leak_na=5 cdet=20p charge_fc=0 tcharge=2u",
        ".param step=0 threshold=0.05 strobe_on=1 tstrobe=2u strobe_width=20u",
        ".control", "set num_threads=1", "save v(hit) v(vdd) i(vmim)",
        "ac lin 1 100k 100k",
        "let cinj_ff = abs(imag(i(vmim))) / (2 * 3.14159265358979 * 100k) * 1e15",
        "print cinj_ff",
    ]
    # Values that cross from one simulation to the next are kept in variables,
    # because each run starts a new plot and leaves the old vectors behind.
    trial = ["let step_v = $step_mv / 1000", "alterparam step=$&step_v", "reset", "tran 5n 8u 0 20n",
             "let hits = risingedges(v(hit), v(vdd)[0] / 2)"]
    low, high = STEP_RANGE_MV
    for vth in THRESHOLDS_MV:
        report = f"echo \"trial vth_mv = {vth} step_mv = $step_mv hits = $&hits\""
        lines += [f"alterparam threshold={vth / 1000}", f"set low = {low}", f"set high = {high}"]

        # both ends first, then the bisection between them
        for end in (low, high):
            lines += [f"set step_mv = {end}", *trial, report]
        lines += [f"repeat {ROUNDS}", "let middle = ($low + $high) / 2", "set step_mv = $&middle", *trial, report,
                  "if hits > 0", "set high = $step_mv", "else", "set low = $step_mv", "end", "end"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_channel(folder):
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "scurve.sp").write_text(text)
    log = model_bench.run_decks(folder, {"scurve": text})["scurve"]
    match = re.search(r"^cinj_ff\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise SystemExit("scurve: no Cinj in the bisection log")
    return float(match.group(1)), scurve.trials(log)


def run_model(folder, centre_fc):
    """Hit counts of the model fitted at this corner, over charges around centre_fc."""
    parameters, _, _ = model_bench.fit_corner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "olecs_model_fit.svh").write_text(
        model_fit.override_text(parameters, os.environ.get("SIGNOFF_CORNER", "one corner")))
    top = "scurve_model_tb"
    settings = {"FIRST_FC": centre_fc - MODEL_SPAN_FC, "LAST_FC": centre_fc + MODEL_SPAN_FC,
                "POINTS": MODEL_POINTS, "EVENTS": MODEL_EVENTS}
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / f"{top}.vvp"),
                               *(f"-P{top}.{name}={value}" for name, value in settings.items()),
                               str(ROOT / "model" / "olecs_model.sv"), str(ROOT / "benches" / f"{top}.sv")],
                              capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(folder / f"{top}.vvp")], capture_output=True, text=True) \
        if compiled.returncode == 0 else compiled
    log = compiled.stdout + compiled.stderr + ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if compiled.returncode or ran.returncode or "s-curve finished" not in ran.stdout:
        raise SystemExit(f"scurve: the model's s-curve did not finish, see {folder / (top + '.log')}")
    found = scurve.counts(ran.stdout)
    if len(found) != MODEL_POINTS:
        raise SystemExit(f"scurve: the model printed {len(found)} of {MODEL_POINTS} points")
    with open(folder / "scurve_model.csv", "w") as table:
        table.write("charge_fc,events,hits\n")
        table.writelines(f"{charge:.4f},{events},{hits}\n" for charge, events, hits in found)
    return [charge for charge, _, _ in found], [hits / events for _, events, hits in found]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cinj_ff, found = run_channel(folder)
    try:
        steps = [scurve.fifty_percent(found, vth, RESOLUTION_MV) for vth in THRESHOLDS_MV]
        gain = scurve.tester_gain(THRESHOLDS_MV[0], steps[0], THRESHOLDS_MV[1], steps[1], cinj_ff)
        threshold_fc = cinj_ff * steps[0] / 1000
        charges, fractions = run_model(folder, threshold_fc)
        width_fc = scurve.width(charges, fractions)
        model_threshold_fc = scurve.crossing(charges, fractions, 0.5)
    except ValueError as error:
        raise SystemExit(str(error))

    print(f"cinj_ff = {cinj_ff:.3f}")
    for vth, step in zip(THRESHOLDS_MV, steps):
        print(f"step_{vth}mv_mv = {step:.3f}")
    print(f"threshold_fc = {threshold_fc:.4f}")
    print(f"tester_gain_mv_fc = {gain:.3f}")
    print(f"model_threshold_fc = {model_threshold_fc:.4f}")
    print(f"model_width_fc = {width_fc:.4f}")
    print(f"model_width_e = {width_fc * ELECTRONS_PER_FC:.1f}")


if __name__ == "__main__":
    main()
