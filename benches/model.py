#!/usr/bin/env python3
"""Real-number model at one corner: block benches, fit, and the model beside the transistor channel for 5 fC."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as fit  # noqa: E402

LIBRARY = ROOT / "benches" / "lib"
CHARGE_FC = 5.0
INJECT_STEP_V = 0.1
CORE_STEPS = 3800
SHAPER_STEPS = 2500
# Runs start 10 ns after the charge's first edge at 2 us, the model's first step after it.
FIRST_SAMPLE = 2.0e-6 + fit.STEP_NS * 1e-9
CORE_RUNS = (("core_5fc_5na", 5.0, 5.0), ("core_m20fc_5na", -20.0, 5.0),
             ("core_5fc_0na", 5.0, 0.0), ("core_5fc_50na", 5.0, 50.0))


def core_deck(header, netlist):
    runs = []
    for index, (name, charge, leak) in enumerate(CORE_RUNS):
        runs += ([] if index == 0 else [f"alterparam charge_fc={charge:g}", f"alterparam leak_na={leak:g}", "reset"])
        runs += ["tran 10n 42u 0 20n", f"wrdata {name} v(csa_out) v(shout)"]
        if name == "core_5fc_5na":
            runs += ["meas tran base avg v(shout) from=1u to=1.9u", "meas tran top max v(shout) from=2u to=6u",
                     "let diode_mv = (top - base) * 1000", "print diode_mv"]
    return "\n".join([
        "* Core alone for the model: csa_out for charges at three leakages and for injection, into the real shaper",
        f".include {header}", f".include {netlist}",
        f".include {LIBRARY / 'detector.sp'}", f".include {LIBRARY / 'bias.sp'}",
        "Vsupply supply 0 {vdd}", "Rsupply supply vdd 1",
        f".param leak_na=5 charge_fc={CHARGE_FC:g} step=0 strobe_on=0",
        "", "* references, detector and strobe",
        "Xbias vdd vref_csa vref_krum vref_sh vth vinj_lo vinj_hi ibias_csa ibias_krum ibias_sh ibias_cmp",
        "+ olecs_bench_bias step={step}",
        "Vdet vdet 0 5",
        "Xdetector in vdet olecs_detector ileak={leak_na*1n} cdet=20p charge={charge_fc*1f} tcharge=2u",
        "Vstrobe strobe_source 0 pulse(0 {strobe_on*vdd} 2u 2n 2n 20u 1)",
        "Rstrobe strobe_source strobe 100",
        "Xcore vdd 0 in csa_out vref_csa vref_krum ibias_csa ibias_krum strobe vinj_lo vinj_hi olecs_core",
        "", "* shaper load with its pin",
        "Xshaper vdd 0 csa_out shout vref_sh ibias_sh olecs_shaper",
        "Cshout shout 0 5p",
        "", ".control", "set num_threads=1", "save v(csa_out) v(shout)",
        *runs,
        "", "* a strobe step, then a strobe with no step",
        "alterparam charge_fc=0", "alterparam leak_na=5", "alterparam strobe_on=1",
        f"alterparam step={INJECT_STEP_V:g}", "reset",
        "tran 10n 8u 0 20n",
        "meas tran base avg v(shout) from=1u to=1.9u", "meas tran top max v(shout) from=2u to=6u",
        "let inject_mv = (top - base) * 1000", "print inject_mv",
        "alterparam step=0", "reset",
        "tran 10n 8u 0 20n",
        "meas tran base avg v(shout) from=1u to=1.9u", "meas tran top max v(shout) from=2u to=6u",
        "meas tran bottom min v(shout) from=2u to=6u",
        "let strobe_mv = (top - base) * 1000",
        "if abs(bottom - base) > abs(top - base)", "  let strobe_mv = (bottom - base) * 1000", "end",
        "print strobe_mv",
        ".endc", ".end", ""])


def shaper_deck(header, netlist):
    return "\n".join([
        "* Shaper alone for the model: a 20 mV step through 10 kOhm, loaded by the comparator and the pin",
        f".include {header}", f".include {netlist}", f".include {LIBRARY / 'bias.sp'}",
        "Vsupply supply 0 {vdd}", "Rsupply supply vdd 1",
        "Xbias vdd vref_csa vref_krum vref_sh vth vinj_lo vinj_hi ibias_csa ibias_krum ibias_sh ibias_cmp",
        "+ olecs_bench_bias",
        "", "* falling step from about the csa_out baseline, 10 ns edge",
        "Vstep drive 0 pwl(0 0.54 2u 0.54 2.01u 0.52)",
        "Rsource drive csa_out 10k",
        "Xshaper vdd 0 csa_out shout vref_sh ibias_sh olecs_shaper",
        "Xcomparator vdd 0 shout vth hit ibias_cmp olecs_comparator",
        "Cwire shout 0 40f", "Cshout shout 0 5p", "Chit hit 0 25f",
        "", ".control", "set num_threads=1", "save v(csa_out) v(shout)",
        "tran 10n 27.1u 0 20n", "wrdata shaper_step v(csa_out) v(shout)",
        ".endc", ".end", ""])


def channel_lines(title, header, netlist, libraries=("detector.sp", "bias.sp", "harness.sp")):
    """Title, includes and supply of a deck around the whole channel and its bench harness."""
    return [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'olecs.sp'}",
            *(f".include {LIBRARY / name}" for name in libraries),
            "Vsupply supply 0 {vdd}", "Rsupply supply vdd 1"]


def channel_deck(header, netlist):
    return "\n".join([
        *channel_lines("* Transistor channel beside the model: 5 fC through the detector with 5 nA of leakage",
                       header, netlist),
        f".param leak_na=5 cdet=20p charge_fc={CHARGE_FC:g} tcharge=2u",
        ".param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u",
        ".control", "set num_threads=1", "save v(shout)",
        "tran 5n 8u 0 20n",
        "meas tran base avg v(shout) from=1u to=1.9u", "meas tran top max v(shout) from=2u to=6u",
        "let transistor_peak_mv = (top - base) * 1000", "print transistor_peak_mv",
        ".endc", ".end", ""])


def project_deck(name, header, netlist):
    """A project bench with its includes pointed at this corner's header and netlist."""
    text = (ROOT / "benches" / name).read_text()
    if ".include ../cells/olecs.sp" not in text:
        raise SystemExit(f"model: benches/{name} no longer includes ../cells/olecs.sp")
    text = text.replace(".include ../cells/olecs.sp",
                        f".include {header}\n.include {netlist}\n.include {ROOT / 'cells' / 'olecs.sp'}")
    return re.sub(r"^\.include lib/", f".include {LIBRARY}/", text, flags=re.M)


FAILURE = re.compile(r"^\s*Error|failed|aborted|Timestep too small|singular matrix", re.M | re.I)
# ngspice tries dynamic gmin stepping first for an operating point and, when that fails, true gmin
# stepping. An operating point that the second completes is converged, so only that sequence, as
# ngspice prints it, is taken out before the search. Any other failure, and a fallback that does
# not complete, still stops the run.
RECOVERED = re.compile(r"^Warning: Dynamic gmin stepping failed\n"
                       r"Note: Starting true gmin stepping\n"
                       r"Note: True gmin stepping completed$", re.M)


def failure(text):
    """The first sign in an ngspice log that a run failed, or None."""
    problem = FAILURE.search(RECOVERED.sub("", text))
    return problem.group(0) if problem else None


def run_decks(folder, decks, slots=1):
    """ngspice on each deck, at most slots at once; {name: log text}, or exit on the first failure."""
    waiting, running, logs = list(decks), {}, {}
    while waiting or running:
        while waiting and len(running) < slots:
            name = waiting.pop(0)
            log = open(folder / f"{name}.log", "w")
            running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT), log)
        for name, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            text = (folder / f"{name}.log").read_text()
            problem = failure(text)
            if process.returncode or problem:
                for other, _ in running.values():
                    other.kill()
                reason = problem or f"exit status {process.returncode}"
                raise SystemExit(f"model: ngspice failed on {name}.sp ({reason}), see {folder / (name + '.log')}")
            logs[name] = text
        time.sleep(0.2)
    return logs


def deviation(folder, name, count):
    """The fall of csa_out (or of the shaper's input) in mV on the model's grid, and the rise of shout beside it."""
    times, (first, second) = fit.read_waveform((folder / name).read_text(), 2)
    first_base = fit.average(times, first, 1e-6, 1.9e-6)
    second_base = fit.average(times, second, 1e-6, 1.9e-6)
    drive = [(first_base - value) * 1000 for value in fit.resample(times, first, FIRST_SAMPLE, count)]
    shout = [(value - second_base) * 1000 for value in fit.resample(times, second, FIRST_SAMPLE, count)]
    return drive, shout


def run_model(folder, parameters, corner):
    (folder / "olecs_model_fit.svh").write_text(fit.override_text(parameters, corner))
    (folder / "model_channel.sv").write_text("\n".join([
        "// The model for 5 fC through the diode path with 5 nA of leakage and no noise",
        "`timescale 1ns / 1ps", '`include "olecs_model_fit.svh"', "",
        "module model_channel;", "",
        "  logic strobe = 1'b0, noise_on = 1'b0, hit;",
        "  real step_v = 0.0, leak_na = 5.0, vth_mv = 50.0, shout_mv, peak_mv = 0.0;",
        "  int hits = 0;", "",
        "  olecs_model `OLECS_MODEL_FIT channel (.strobe, .step_v, .leak_na, .vth_mv, .noise_on, .shout_mv, .hit);", "",
        "  always @(posedge hit) hits++;",
        "  always #1 if ($realtime > 2000 && $realtime < 6000 && shout_mv > peak_mv) peak_mv = shout_mv;", "",
        "  initial begin",
        f"    #2006 channel.deposit({CHARGE_FC:.1f});",
        "    #37994;",
        '    $display("model_peak_mv = %.6f", peak_mv);',
        '    $display("model_hits = %0d", hits);',
        "    $finish;",
        "  end", "", "endmodule", ""]))
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model_channel.vvp"),
                               str(ROOT / "model" / "olecs_model.sv"), str(folder / "model_channel.sv")],
                              capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(folder / "model_channel.vvp")], capture_output=True, text=True) \
        if compiled.returncode == 0 else compiled
    (folder / "model_channel.log").write_text(compiled.stdout + compiled.stderr + ran.stdout + ran.stderr)
    if compiled.returncode or ran.returncode:
        raise SystemExit(f"model: Icarus failed, see {folder / 'model_channel.log'}")
    return fit.read_figures(ran.stdout, ("model_peak_mv", "model_hits"))


def fit_corner(folder, header, netlist, extra=None):
    """The model's parameters at this corner from its block benches, with the logs of every deck run.

    extra holds more decks to run beside the block benches, which the fit never reads.
    """
    decks = {"model_core": core_deck(header, netlist), "model_shaper": shaper_deck(header, netlist),
             "model_comparator": project_deck("comparator.sp", header, netlist),
             "model_noise": project_deck("noise.sp", header, netlist), **(extra or {})}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    logs = run_decks(folder, decks)

    try:
        # core at 5 nA for both signs, then tau_fast and gain at 0 and 50 nA
        runs = {name: (charge, leak, deviation(folder, name, CORE_STEPS)[0]) for name, charge, leak in CORE_RUNS}
        core = fit.fit_core([runs["core_5fc_5na"], runs["core_m20fc_5na"]], weights=[1.0, 0.25])
        for name in ("core_5fc_0na", "core_5fc_50na"):
            core.update(fit.fit_leakage(core, runs[name]))

        drive, shout = deviation(folder, "shaper_step", SHAPER_STEPS)
        shaper = fit.fit_shaper(drive, shout)

        core_figures = fit.read_figures(logs["model_core"], ("diode_mv", "inject_mv", "strobe_mv"))
        injected = fit.injection(core_figures["diode_mv"], core_figures["inject_mv"], core_figures["strobe_mv"],
                                 CHARGE_FC, INJECT_STEP_V)
        comparator = fit.read_figures(logs["model_comparator"], ("hysteresis_mv", "offset_mv", "delay_ns"))
        noise = fit.read_figures(logs["model_noise"], ("volts_per_electron", "enc_e"))
        parameters = fit.model_parameters(core, shaper, injected,
                                          {"enc_e": noise["enc_e"], "uv_per_e": noise["volts_per_electron"] * 1e6,
                                           "trip_offset_mv": comparator["offset_mv"],
                                           "hysteresis_mv": comparator["hysteresis_mv"],
                                           "delay_ns": comparator["delay_ns"]})
    except fit.FitError as error:
        raise SystemExit(f"model: {error}")
    return parameters, core | shaper, logs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "one corner")
    parameters, quality, logs = fit_corner(folder, header, netlist,
                                           {"model_transistors": channel_deck(header, netlist)})
    try:
        transistor_mv = fit.read_figures(logs["model_transistors"], ("transistor_peak_mv",))["transistor_peak_mv"]
    except fit.FitError as error:
        raise SystemExit(f"model: {error}")

    # the model in Icarus, checked against the same equations in Python
    model = run_model(folder, parameters, corner)
    python_mv = max(fit.simulate_channel(parameters, [parameters[key] for key in fit.SHAPER_NAMES],
                                         parameters["shaper_gain"], CHARGE_FC, 5.0, 400))
    if abs(model["model_peak_mv"] / python_mv - 1) > 1e-3:
        raise SystemExit(f"model: Icarus gives {model['model_peak_mv']:g} mV where the fit's equations give {python_mv:g} mV")

    print(f"peak_error_pct = {fit.peak_error_pct(model['model_peak_mv'], transistor_mv):.4f}")
    print(f"model_peak_mv = {model['model_peak_mv']:.4f}")
    print(f"transistor_peak_mv = {transistor_mv:.4f}")
    print(f"model_hits = {model['model_hits']:g}")
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    for key in ("core_fit_rms_pct", "leakage_fit_0na_rms_pct", "leakage_fit_50na_rms_pct", "shaper_fit_rms_pct"):
        print(f"{key} = {quality[key]:.4g}")


if __name__ == "__main__":
    main()
