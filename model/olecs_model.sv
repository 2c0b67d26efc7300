// Real-number model of the OLECS channel: CSA with Krummenacher reset, CR-RC^2 shaper, comparator.
//
// A charge on csa_in is a step of Q/Cf on the CSA's held charge, which the Krummenacher pair
// discharges through its quarter finger while Mb's share of the tail, low-passed by the slow
// mirror, sinks the rest. The pair is a logistic of the held swing around its quiescent share,
// so it saturates sooner for negative charge, where Mb can only give up its own share. The output
// rises through two poles, and the shaper is one differentiator and two integrators. The model
// steps every 10 ns with exact updates of each linear stage and of the pair at its secant
// conductance. Its figures are fitted by benches/model.py from the block benches at one corner.

`timescale 1ns / 1ps

module olecs_model #(
    // Defaults are the tt fit on the extracted core, rounded, as the model bench (benches/model.py)
    // printed it in the signoff run of commit d71977f.
    // core: csa_out deviation, positive for positive charge
    parameter real CF_FF = 197.08,
    parameter real TAU_RISE_NS = 125.45,
    parameter real TAU_SETTLE_NS = 13.671,
    parameter real TAIL_NA = 178.96,
    parameter real MIRROR = 1.0876,
    parameter real TAU_MIRROR_NS = 128600.0,
    parameter real TAU_FAST_0NA_NS = 2976.9,
    parameter real TAU_FAST_NS = 2730.6,
    parameter real TAU_FAST_50NA_NS = 2092.5,
    parameter real GAIN_0NA = 0.99811,
    parameter real GAIN_50NA = 1.0435,

    // shaper, from csa_out deviation to shout
    parameter real SHAPER_GAIN = 10.560,
    parameter real TAU_DIFF_NS = 1201.5,
    parameter real TAU_INT1_NS = 663.49,
    parameter real TAU_INT2_NS = 159.65,

    // injection
    parameter real CINJ_FF = 53.668,
    parameter real STROBE_FC = 0.000125,

    // noise at shout, an estimate from .noise: ENC times the gain per electron
    parameter real ENC_E = 808.98,
    parameter real UV_PER_E = 3.2005,

    // comparator trip points around vth
    parameter real TRIP_OFFSET_MV = 0.0053,
    parameter real HYSTERESIS_MV = 18.973,
    parameter real DELAY_NS = 134.56,

    parameter int SEED = 1
) (
    input  logic strobe,
    input  real  step_v,
    input  real  leak_na,
    input  real  vth_mv,
    input  logic noise_on,
    output real  shout_mv,
    output logic hit
);

  localparam real STEP_NS = 10.0;
  localparam real FAST_SHARE = 0.25;
  localparam int NOISE_SETTLE_STEPS = 4000;

  // charge waiting for the next step, fC
  real pending_fc = 0.0;

  // core states, mV and nA
  real held = 0.0, sink = 0.0, rising = 0.0, swing = 0.0;

  // shaper states of the signal and of the noise
  real signal_slow = 0.0, signal_first = 0.0, signal_second = 0.0, signal_drive = 0.0, signal_diff = 0.0;
  real noise_slow = 0.0, noise_first = 0.0, noise_second = 0.0, noise_drive = 0.0, noise_diff = 0.0;
  real noise_scale;
  integer seed_state = SEED;

  logic tripped = 1'b0, announced = 1'b0;
  logic last_strobe = 1'b0;

  initial begin
    shout_mv = 0.0;
    hit = 1'b0;
  end

  task deposit(input real charge_fc);
    pending_fc += charge_fc;
  endtask

  // injection
  always @(strobe) begin
    if (last_strobe === 1'b0 && strobe === 1'b1) pending_fc += CINJ_FF * step_v + STROBE_FC;
    else if (last_strobe === 1'b1 && strobe === 1'b0) pending_fc -= CINJ_FF * step_v + STROBE_FC;
    last_strobe = strobe;
  end

  // exact update of tau y' = u - y over one step, u linear between samples
  function automatic real lowpass(input real state, input real previous, input real present, input real decay,
                                  input real ramp);
    return decay * state + (1.0 - decay) * previous + ramp * (present - previous);
  endfunction

  // decay and ramp weight of each fixed time constant over one step
  localparam real DIFF_DECAY = $exp(-STEP_NS / TAU_DIFF_NS);
  localparam real DIFF_RAMP = 1.0 - TAU_DIFF_NS / STEP_NS * (1.0 - DIFF_DECAY);
  localparam real INT1_DECAY = $exp(-STEP_NS / TAU_INT1_NS);
  localparam real INT1_RAMP = 1.0 - TAU_INT1_NS / STEP_NS * (1.0 - INT1_DECAY);
  localparam real INT2_DECAY = $exp(-STEP_NS / TAU_INT2_NS);
  localparam real INT2_RAMP = 1.0 - TAU_INT2_NS / STEP_NS * (1.0 - INT2_DECAY);
  localparam real RISE_DECAY = $exp(-STEP_NS / TAU_RISE_NS);
  localparam real RISE_RAMP = 1.0 - TAU_RISE_NS / STEP_NS * (1.0 - RISE_DECAY);
  localparam real SETTLE_DECAY = $exp(-STEP_NS / TAU_SETTLE_NS);
  localparam real SETTLE_RAMP = 1.0 - TAU_SETTLE_NS / STEP_NS * (1.0 - SETTLE_DECAY);
  localparam real MIRROR_DECAY = $exp(-STEP_NS / TAU_MIRROR_NS);

  function automatic real logistic(input real value);
    return value >= 0.0 ? 1.0 / (1.0 + $exp(-value)) : $exp(value) / (1.0 + $exp(value));
  endfunction

  function automatic real by_leakage(input real leak, input real at_0na, input real at_5na, input real at_50na);
    if (leak <= 0.0) return at_0na;
    if (leak <= 5.0) return at_0na + (at_5na - at_0na) * leak / 5.0;
    if (leak <= 50.0) return at_5na + (at_50na - at_5na) * (leak - 5.0) / 45.0;
    return at_50na;
  endfunction

  // one step of the shaper: differentiator, then two integrators
  task automatic shape(input real present, inout real slow, inout real first, inout real second,
                       inout real drive, inout real diff);
    real diff_now, first_now;
    slow = lowpass(slow, drive, present, DIFF_DECAY, DIFF_RAMP);
    diff_now = present - slow;
    first_now = lowpass(first, diff, diff_now, INT1_DECAY, INT1_RAMP);
    second = lowpass(second, first, first_now, INT2_DECAY, INT2_RAMP);
    drive = present;
    diff = diff_now;
    first = first_now;
  endtask

  // noise scale from the shaper's response to unit white noise
  initial begin
    real power;
    power = 0.0;
    shape(1.0, noise_slow, noise_first, noise_second, noise_drive, noise_diff);
    power += noise_second * noise_second;
    for (int k = 1; k < NOISE_SETTLE_STEPS; k++) begin
      shape(0.0, noise_slow, noise_first, noise_second, noise_drive, noise_diff);
      power += noise_second * noise_second;
    end
    noise_scale = ENC_E * UV_PER_E * 1e-3 / $sqrt(power);
    noise_slow = 0.0; noise_first = 0.0; noise_second = 0.0; noise_drive = 0.0; noise_diff = 0.0;
  end

  // Krummenacher pair at the present leakage, worked out again only when it changes
  real leak = -1.0, tau_fast, share, pair_mv, log_odds, gain;

  task automatic at_leakage();
    leak = leak_na;
    tau_fast = by_leakage(leak, TAU_FAST_0NA_NS, TAU_FAST_NS, TAU_FAST_50NA_NS);
    share = (FAST_SHARE * TAIL_NA + leak) / (TAIL_NA * (MIRROR + FAST_SHARE));
    if (share > 0.99) share = 0.99;
    if (share < 0.01) share = 0.01;
    pair_mv = TAIL_NA * share * (1.0 - share) * FAST_SHARE * tau_fast / CF_FF;
    log_odds = $ln(share / (1.0 - share));
    gain = by_leakage(leak, GAIN_0NA, 1.0, GAIN_50NA);
  endtask

  always #(STEP_NS) begin
    real start, pair, conductance, target, next_held, rising_now;
    real white, rise_mv, fall_mv;

    if (leak_na != leak) at_leakage();

    // charge step and reset
    start = held + 1000.0 * pending_fc * gain / CF_FF;
    pending_fc = 0.0;
    pair = TAIL_NA * (logistic(start / pair_mv + log_odds) - share);
    conductance = (start > 1e-9 || start < -1e-9) ? FAST_SHARE * pair / start : CF_FF / tau_fast;
    target = -MIRROR * sink / conductance;
    next_held = target + (start - target) * $exp(-STEP_NS * conductance / CF_FF);
    sink = MIRROR_DECAY * sink + (1.0 - MIRROR_DECAY) * pair;

    // output poles
    rising_now = lowpass(rising, held, next_held, RISE_DECAY, RISE_RAMP);
    swing = lowpass(swing, rising, rising_now, SETTLE_DECAY, SETTLE_RAMP);
    rising = rising_now;
    held = next_held;

    // shaper and noise
    shape(swing, signal_slow, signal_first, signal_second, signal_drive, signal_diff);
    white = $dist_normal(seed_state, 0, 1000000) * 1e-6;
    shape(white, noise_slow, noise_first, noise_second, noise_drive, noise_diff);
    shout_mv = SHAPER_GAIN * signal_second + (noise_on === 1'b1 ? noise_scale * noise_second : 0.0);

    // comparator
    rise_mv = vth_mv + TRIP_OFFSET_MV + HYSTERESIS_MV / 2.0;
    fall_mv = vth_mv + TRIP_OFFSET_MV - HYSTERESIS_MV / 2.0;
    if (!tripped && shout_mv > rise_mv) tripped = 1'b1;
    else if (tripped && shout_mv < fall_mv) tripped = 1'b0;
    if (tripped != announced) begin
      hit <= #(DELAY_NS) tripped;
      announced = tripped;
    end
  end

endmodule
