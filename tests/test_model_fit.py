"""Tests for scripts/model_fit.py: known pulses and decays, worst picks in both orders, and broken inputs."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as fit  # noqa: E402

TAUS = [1200.0, 660.0, 160.0]
CORE = {"cf_ff": 200.0, "tau_rise_ns": 110.0, "tau_settle_ns": 15.0, "tail_na": 150.0, "mirror": 1.05,
        "tau_mirror_ns": 100000.0, "tau_fast_ns": 2700.0}


def step_drive(height_mv, count=2500):
    return [height_mv] * count


def model_defaults():
    text = (ROOT / "model" / "olecs_model.sv").read_text()
    return {name.lower(): float(value) for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", text)}


# reading ngspice output

def test_figures_are_read_from_a_core_log():
    figures = fit.read_figures((CASES / "model_core_log.txt").read_text(), ("diode_mv", "inject_mv", "strobe_mv"))
    assert figures == {"diode_mv": 100.0333, "inject_mv": 106.12, "strobe_mv": pytest.approx(0.0024)}


def test_a_missing_figure_fails():
    with pytest.raises(fit.FitError, match="strobe_mv"):
        fit.read_figures((CASES / "model_core_log_missing.txt").read_text(), ("diode_mv", "strobe_mv"))


def test_a_garbled_figure_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_figures((CASES / "model_core_log_garbled.txt").read_text(), ("inject_mv",))


def test_a_garbled_waveform_fails():
    with pytest.raises(fit.FitError, match="line 5"):
        fit.read_waveform((CASES / "model_waveform_garbled.txt").read_text(), 2)


def test_an_empty_waveform_fails():
    with pytest.raises(fit.FitError, match="empty"):
        fit.read_waveform("\n\n", 2)


def test_resampling_is_linear_and_stays_inside_the_run():
    times = [k * 1e-8 for k in range(20)]
    values = [2.0 * k for k in range(20)]
    assert fit.resample(times, values, 0.5e-8, 3) == pytest.approx([1.0, 3.0, 5.0])
    with pytest.raises(fit.FitError):
        fit.resample(times, values, 1.5e-7, 10)


# model equations

def test_lowpass_follows_a_ramp_exactly():
    tau, state, slope = 200.0, 0.0, 0.5
    for k in range(300):
        state = fit.lowpass(state, slope * k * fit.STEP_NS, slope * (k + 1) * fit.STEP_NS, tau)
    moment = 300 * fit.STEP_NS
    assert state == pytest.approx(slope * (moment - tau * (1 - math.exp(-moment / tau))), rel=1e-9)


def test_the_shaper_gives_the_known_peak_of_a_cr_rc2_step():
    # equal time constants: a step of 1 through s tau / (1 + s tau)^3 peaks at 2 tau with 2 / e^2
    tau = 500.0
    shout = fit.simulate_shaper([tau, tau * 1.0001, tau * 0.9999], 1.0, step_drive(1.0))
    peak = max(shout)
    assert peak == pytest.approx(2 / math.e ** 2, rel=2e-3)
    assert shout.index(peak) * fit.STEP_NS == pytest.approx(2 * tau, abs=2 * fit.STEP_NS)


def test_a_positive_charge_gives_q_over_cf_that_decays():
    core = dict(CORE, tau_rise_ns=1.0, tau_settle_ns=1.0, tau_mirror_ns=1e9)
    samples = fit.simulate_core(core, 0.2, 5.0, 2000)
    assert samples[3] == pytest.approx(1000 * 0.2 / 200.0 * math.exp(-40 / 2700.0), rel=1e-2)
    assert samples[3 + 270] == pytest.approx(samples[3] / math.e, rel=1e-2)


def test_negative_charge_saturates_the_pair_sooner():
    positive = fit.simulate_core(CORE, 20.0, 5.0, 600)
    negative = fit.simulate_core(CORE, -20.0, 5.0, 600)
    assert -negative[-1] > positive[-1] * 1.05
    small_positive = fit.simulate_core(CORE, 0.5, 5.0, 600)
    small_negative = fit.simulate_core(CORE, -0.5, 5.0, 600)
    assert -small_negative[100] == pytest.approx(small_positive[100], rel=1e-2)


def test_a_share_outside_the_pair_fails():
    with pytest.raises(fit.FitError):
        fit.pair_share(500.0, 100.0, 1.0)


def test_leakage_interpolation_between_the_fits():
    core = {"tau_fast_0na_ns": 3000.0, "tau_fast_ns": 2800.0, "tau_fast_50na_ns": 1900.0}
    assert fit.by_leakage(core, fit.FAST_KEYS, 2.5) == pytest.approx(2900.0)
    assert fit.by_leakage(core, fit.FAST_KEYS, 27.5) == pytest.approx(2350.0)
    assert fit.by_leakage(core, fit.FAST_KEYS, 80.0) == pytest.approx(1900.0)
    assert fit.by_leakage({}, fit.GAIN_KEYS, 30.0) == 1.0


# fits

def test_nelder_mead_finds_a_known_minimum_and_fails_when_cut_short():
    def bowl(point):
        return (point[0] - 1.5) ** 2 + 3 * (point[1] + 0.5) ** 2

    found, score = fit.nelder_mead(bowl, [0.0, 0.0], spread=0.5, tolerance=1e-12)
    assert found == pytest.approx([1.5, -0.5], abs=1e-4)
    with pytest.raises(fit.FitError, match="converge"):
        fit.nelder_mead(bowl, [0.0, 0.0], spread=0.5, evaluations=10)


def test_shaper_fit_recovers_a_known_pulse_and_its_sign():
    drive = step_drive(20.0)
    shout = fit.simulate_shaper(TAUS, 10.0, drive)
    fitted = fit.fit_shaper(drive, shout)
    assert fitted["shaper_gain"] == pytest.approx(10.0, rel=1e-2)
    assert [fitted["tau_diff_ns"], fitted["tau_int1_ns"], fitted["tau_int2_ns"]] == pytest.approx(TAUS, rel=2e-2)
    flipped = fit.fit_shaper(drive, [-value for value in shout])
    assert flipped["shaper_gain"] == pytest.approx(-10.0, rel=1e-2)


def test_shaper_fit_fails_on_a_flat_output():
    with pytest.raises(fit.FitError):
        fit.fit_shaper(step_drive(20.0), [0.0] * 2500)


def test_core_guess_reads_an_exponential_decay():
    samples = [25.0 * math.exp(-k * fit.STEP_NS / 2500.0) for k in range(2000)]
    guess = fit.core_guess(samples, 5.0)
    assert guess["tau_fast_ns"] == pytest.approx(2500.0, abs=fit.STEP_NS)
    assert guess["cf_ff"] == pytest.approx(1000 * 5.0 / 25.0 * 0.92)


def test_core_guess_takes_the_peak_of_the_charge_sign_in_both_orders():
    decay = [math.exp(-k / 100.0) for k in range(500)]
    positive = [10.0 * value for value in decay] + [-3.0] * 50
    assert fit.core_guess(positive, 5.0)["cf_ff"] == pytest.approx(1000 * 5.0 / 10.0 * 0.92)
    negative = [-10.0 * value for value in decay] + [3.0] * 50
    assert fit.core_guess(negative, -5.0)["cf_ff"] == pytest.approx(1000 * 5.0 / 10.0 * 0.92)
    with pytest.raises(fit.FitError, match="sign"):
        fit.core_guess(positive, -5.0)


def test_core_fit_recovers_known_parameters():
    runs = [(5.0, 5.0, fit.simulate_core(CORE, 5.0, 5.0, 800)), (-20.0, 5.0, fit.simulate_core(CORE, -20.0, 5.0, 800))]
    start = {name: value * (1.15 if index % 2 else 0.87) for index, (name, value) in enumerate(CORE.items())}
    fitted = fit.fit_core(runs, start=start)
    for name in ("cf_ff", "tau_rise_ns", "tau_fast_ns"):
        assert fitted[name] == pytest.approx(CORE[name], rel=3e-2), name
    assert fitted["core_fit_rms_pct"] < 0.1


def test_core_fit_refuses_runs_at_other_leakages():
    with pytest.raises(fit.FitError):
        fit.fit_core([(5.0, 50.0, fit.simulate_core(CORE, 5.0, 50.0, 100))])


def test_leakage_fit_recovers_tau_fast_and_gain():
    known = dict(CORE, tau_fast_50na_ns=1900.0, gain_50na=1.04)
    fitted = fit.fit_leakage(CORE, (5.0, 50.0, fit.simulate_core(known, 5.0, 50.0, 800)))
    assert fitted["tau_fast_50na_ns"] == pytest.approx(1900.0, rel=1e-2)
    assert fitted["gain_50na"] == pytest.approx(1.04, rel=3e-3)


# figures for the model

def test_injection_from_known_amplitudes():
    found = fit.injection(100.0, 106.1, 0.002, 5.0, 0.1)
    assert found["strobe_fc"] == pytest.approx(1e-4)
    assert found["cinj_ff"] == pytest.approx((5.305 - 1e-4) / 0.1)
    with pytest.raises(fit.FitError):
        fit.injection(100.0, 106.1, 0.002, 5.0, -0.1)


def test_peak_error_in_both_orders():
    assert fit.peak_error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert fit.peak_error_pct(100.0, 105.0) == pytest.approx(-4.7619, abs=1e-4)
    with pytest.raises(fit.FitError):
        fit.peak_error_pct(100.0, 0.0)


def test_a_missing_parameter_fails():
    values = {key: 1.0 for key in fit.MODEL_KEYS}
    del values["hysteresis_mv"]
    with pytest.raises(fit.FitError, match="hysteresis_mv"):
        fit.model_parameters(values)
    with pytest.raises(fit.FitError, match="enc_e"):
        fit.model_parameters(dict(values, hysteresis_mv=18.0, enc_e=float("nan")))


def test_every_fitted_parameter_is_a_model_parameter():
    assert set(fit.MODEL_KEYS) == set(model_defaults())


def test_icarus_runs_the_same_equations(tmp_path):
    defaults = model_defaults()
    expected = max(fit.simulate_channel(defaults, [defaults[key] for key in fit.SHAPER_NAMES],
                                        defaults["shaper_gain"], 5.0, 5.0, 400))
    fitted = dict(defaults, cf_ff=defaults["cf_ff"] * 2)
    (tmp_path / "olecs_model_fit.svh").write_text(fit.override_text(fitted, "test"))
    (tmp_path / "bench.sv").write_text("""`timescale 1ns / 1ps
`include "olecs_model_fit.svh"
module bench;
  real shout_default, shout_fitted, peak_default = 0.0, peak_fitted = 0.0;
  logic hit_default, hit_fitted;
  olecs_model plain (.strobe(1'b0), .step_v(0.0), .leak_na(5.0), .vth_mv(50.0), .noise_on(1'b0),
                     .shout_mv(shout_default), .hit(hit_default));
  olecs_model `OLECS_MODEL_FIT fitted (.strobe(1'b0), .step_v(0.0), .leak_na(5.0), .vth_mv(50.0), .noise_on(1'b0),
                     .shout_mv(shout_fitted), .hit(hit_fitted));
  always #1 begin
    if (shout_default > peak_default) peak_default = shout_default;
    if (shout_fitted > peak_fitted) peak_fitted = shout_fitted;
  end
  initial begin
    #2006 plain.deposit(5.0); fitted.deposit(5.0);
    #4000 $display("peaks = %.6f %.6f", peak_default, peak_fitted);
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "bench.vvp"),
                    str(ROOT / "model" / "olecs_model.sv"), str(tmp_path / "bench.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True).stdout
    default_peak, fitted_peak = map(float, re.search(r"peaks = (\S+) (\S+)", output).groups())
    assert default_peak == pytest.approx(expected, rel=1e-4)
    assert fitted_peak == pytest.approx(expected / 2, rel=3e-2)


def test_noise_has_the_rms_of_the_enc(tmp_path):
    (tmp_path / "bench.sv").write_text("""`timescale 1ns / 1ps
module bench;
  real shout_mv, sum = 0.0, squares = 0.0;
  int count = 0;
  logic hit;
  olecs_model #(.ENC_E(800.0), .UV_PER_E(3.0), .SEED(7)) channel (.strobe(1'b0), .step_v(0.0), .leak_na(5.0),
      .vth_mv(50.0), .noise_on(1'b1), .shout_mv, .hit);
  initial begin
    #20000;
    repeat (60000) begin
      #10 sum += shout_mv; squares += shout_mv * shout_mv; count++;
    end
    $display("rms = %.6f", $sqrt(squares / count - (sum / count) ** 2));
    $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"),
                    str(ROOT / "model" / "olecs_model.sv"), str(tmp_path / "bench.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True).stdout
    assert float(re.search(r"rms = (\S+)", output).group(1)) == pytest.approx(800.0 * 3.0e-3, rel=0.1)
