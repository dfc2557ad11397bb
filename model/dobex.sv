// DOBEX real-number model

// The two integrators are stepped through every clock period at the rising CLK edge, with the
// comparator's decision of that edge steering the SCR pulse and DAC2 in the following phi2 window.
// Each OTA is a single-pole amplifier with its measured gain, bandwidth, offset, second- and
// third-order terms and output limits, and the summing-node voltage follows from the charge on
// the integrating capacitor and the OTA output. The SCR charge of a decision depends on the
// decision before it, grows with the summing-node voltage, which C_DAC discharges to, and grows
// with the comparator's overdrive, which sets when in the period the decision arrives. DAC2's
// switched resistor ends keep their charge when phi2 ends and give it to C2 through R_D2 as an
// exponential tail, most of it after the next decision. Every value comes from the parameter
// file that scripts/characterise.py writes for one corner. The input noise is drawn from +seed,
// or read from +noise_file to repeat a transistor record's.

`timescale 1ps/1fs

module dobex_model (
  input  logic clk,
  input  logic en,
  input  logic test,
  output logic bs,
  output logic run
);
  real vin = 0.0;
  real vos = 0.0;

  localparam real UNSET = -1.0e300;

  // parameters of the corner
  real fs, rin, c1, c_dac, c_sum, q_pos_pos, q_pos_neg, q_neg_pos, q_neg_neg, tau, t2_delay, t2_advance;
  real dq_same_1mv, dq_same_100mv, dq_same_400mv, dq_change_1mv, dq_change_100mv, dq_change_400mv;
  real r2, c2, r_d2, i_d2_pos, i_d2_neg, q_d2_tail, tau_d2;
  real gain1, gbw1, offset1, a2_1, a3_1, x1_min, x1_max;
  real gain2, gbw2, offset2, a2_2, a3_2, x2_min, x2_max;
  real comp_offset, vn;
  real steps_value;

  // options
  string params_file;
  string dac_shape;
  integer shape;
  integer seed;
  real jitter_ps;
  bit noise_on;
  integer steps;
  string noise_file;
  bit noise_from_file;

  // loop state: charge states y and OTA outputs x, differential volts
  real y1, x1, y2, x2;

  // feedback within the period
  real charge1 [0:1023];
  real on_time [0:1023];

  // phi2 can end just after the comparator edge; that part is carried into the next period
  real spill_charge, spill_time, spill_i_d2;
  real tail_q, tail_start;       // DAC2 tail of the decision before: signed charge a side, start

  integer decision, previous;
  real overdrive;                // comparator input beyond its threshold at the decision, volts
  real previous_nrz;
  integer edges;
  bit decided_one;

  // derived per step
  real period, h, k1, k2, decay1, decay2, gain1_share, gain2_share, scr_step, sigma_noise, sigma_jitter, w_nominal, delivered;

  // random streams: noise and jitter apart, so that a jitter sweep keeps the same noise
  bit [63:0] noise_state, jitter_state;
  bit spare_valid [2];
  real spare [2];

  // noise read from a file: line k is held through the period from rising clock edge k, which
  // lies at k / fs from t = 0, as the transistor benches count their edges
  real noise_sequence [$];

  function automatic real uniform(input integer stream);
    bit [63:0] state;
    state = stream == 0 ? noise_state : jitter_state;
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    if (stream == 0) noise_state = state;
    else jitter_state = state;
    return ((state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input integer stream);
    real u1, u2, radius;
    if (spare_valid[stream]) begin
      spare_valid[stream] = 0;
      return spare[stream];
    end
    u1 = uniform(stream);
    u2 = uniform(stream);
    radius = $sqrt(-2.0 * $ln(u1));
    spare[stream] = radius * $sin(6.283185307179586 * u2);
    spare_valid[stream] = 1;
    return radius * $cos(6.283185307179586 * u2);
  endfunction

  // parameter file
  task automatic set_parameter(input string name, input real value);
    if (name == "fs") fs = value;
    else if (name == "rin") rin = value;
    else if (name == "c1") c1 = value;
    else if (name == "c_dac") c_dac = value;
    else if (name == "c_sum") c_sum = value;
    else if (name == "q_pos_pos") q_pos_pos = value;
    else if (name == "q_pos_neg") q_pos_neg = value;
    else if (name == "q_neg_pos") q_neg_pos = value;
    else if (name == "q_neg_neg") q_neg_neg = value;
    else if (name == "dq_same_1mv") dq_same_1mv = value;
    else if (name == "dq_same_100mv") dq_same_100mv = value;
    else if (name == "dq_same_400mv") dq_same_400mv = value;
    else if (name == "dq_change_1mv") dq_change_1mv = value;
    else if (name == "dq_change_100mv") dq_change_100mv = value;
    else if (name == "dq_change_400mv") dq_change_400mv = value;
    else if (name == "tau") tau = value;
    else if (name == "t2_delay") t2_delay = value;
    else if (name == "t2_advance") t2_advance = value;
    else if (name == "r2") r2 = value;
    else if (name == "c2") c2 = value;
    else if (name == "r_d2") r_d2 = value;
    else if (name == "i_d2_pos") i_d2_pos = value;
    else if (name == "i_d2_neg") i_d2_neg = value;
    else if (name == "q_d2_tail") q_d2_tail = value;
    else if (name == "tau_d2") tau_d2 = value;
    else if (name == "gain1") gain1 = value;
    else if (name == "gbw1") gbw1 = value;
    else if (name == "offset1") offset1 = value;
    else if (name == "a2_1") a2_1 = value;
    else if (name == "a3_1") a3_1 = value;
    else if (name == "x1_min") x1_min = value;
    else if (name == "x1_max") x1_max = value;
    else if (name == "gain2") gain2 = value;
    else if (name == "gbw2") gbw2 = value;
    else if (name == "offset2") offset2 = value;
    else if (name == "a2_2") a2_2 = value;
    else if (name == "a3_2") a3_2 = value;
    else if (name == "x2_min") x2_min = value;
    else if (name == "x2_max") x2_max = value;
    else if (name == "comp_offset") comp_offset = value;
    else if (name == "vn") vn = value;
    else if (name == "steps") steps_value = value;
  endtask

  task automatic require(input string name, input real value);
    if (value == UNSET) $fatal(1, "dobex_model: %s missing from %s", name, params_file);
  endtask

  task automatic require_positive(input string name, input real value);
    require(name, value);
    if (!(value > 0.0)) $fatal(1, "dobex_model: %s = %g in %s must be positive", name, value, params_file);
  endtask

  task automatic read_parameters;
    integer fd, status, line;
    string name;
    real value;
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "dobex_model: cannot open parameter file '%s'", params_file);
    line = 0;
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s %f\n", name, value);
      line = line + 1;
      if (status == 2) set_parameter(name, value);
      else if (status > 0 || !$feof(fd)) $fatal(1, "dobex_model: %s line %0d is not 'name value'", params_file, line);
    end
    $fclose(fd);

    require_positive("fs", fs);
    require_positive("rin", rin);
    require_positive("c1", c1);
    require_positive("c_dac", c_dac);
    require("c_sum", c_sum);
    require_positive("q_pos_pos", q_pos_pos);
    require_positive("q_pos_neg", q_pos_neg);
    require_positive("q_neg_pos", q_neg_pos);
    require_positive("q_neg_neg", q_neg_neg);
    require("dq_same_1mv", dq_same_1mv);
    require("dq_same_100mv", dq_same_100mv);
    require("dq_same_400mv", dq_same_400mv);
    require("dq_change_1mv", dq_change_1mv);
    require("dq_change_100mv", dq_change_100mv);
    require("dq_change_400mv", dq_change_400mv);
    require_positive("tau", tau);
    require("t2_delay", t2_delay);
    require("t2_advance", t2_advance);
    require_positive("r2", r2);
    require_positive("c2", c2);
    require_positive("r_d2", r_d2);
    require_positive("i_d2_pos", i_d2_pos);
    require_positive("i_d2_neg", i_d2_neg);
    require("q_d2_tail", q_d2_tail);
    require_positive("tau_d2", tau_d2);
    require_positive("gain1", gain1);
    require_positive("gbw1", gbw1);
    require("offset1", offset1);
    require("a2_1", a2_1);
    require("a3_1", a3_1);
    require("x1_min", x1_min);
    require("x1_max", x1_max);
    require_positive("gain2", gain2);
    require_positive("gbw2", gbw2);
    require("offset2", offset2);
    require("a2_2", a2_2);
    require("a3_2", a3_2);
    require("x2_min", x2_min);
    require("x2_max", x2_max);
    require("comp_offset", comp_offset);
    require("vn", vn);
    if (!(x1_min < 0.0 && x1_max > 0.0 && x2_min < 0.0 && x2_max > 0.0))
      $fatal(1, "dobex_model: output limits in %s do not enclose zero", params_file);
  endtask

  task automatic read_noise;
    integer fd, line, status;
    string text, rest;
    real value;
    fd = $fopen(noise_file, "r");
    if (fd == 0) $fatal(1, "dobex_model: cannot open noise file '%s'", noise_file);
    line = 0;
    while ($fgets(text, fd)) begin
      line = line + 1;
      rest = "";
      status = $sscanf(text, "%f %s", value, rest);
      if (status != 1 || value != value) $fatal(1, "dobex_model: %s line %0d is not one number", noise_file, line);
      noise_sequence.push_back(value);
    end
    $fclose(fd);
    if (noise_sequence.size() == 0) $fatal(1, "dobex_model: noise file %s is empty", noise_file);
  endtask

  // noise of the period from this rising edge
  task automatic file_noise(output real value);
    integer edge_index;
    edge_index = $rtoi($realtime * 1.0e-12 * fs + 0.5);
    if (edge_index >= noise_sequence.size())
      $fatal(1, "dobex_model: noise file %s ends at edge %0d, edge %0d reached", noise_file,
             noise_sequence.size() - 1, edge_index);
    value = noise_sequence[edge_index];
  endtask

  initial begin
    fs = UNSET; rin = UNSET; c1 = UNSET; c_dac = UNSET; c_sum = UNSET;
    q_pos_pos = UNSET; q_pos_neg = UNSET; q_neg_pos = UNSET; q_neg_neg = UNSET;
    tau = UNSET; t2_delay = UNSET; t2_advance = UNSET;
    dq_same_1mv = UNSET; dq_same_100mv = UNSET; dq_same_400mv = UNSET;
    dq_change_1mv = UNSET; dq_change_100mv = UNSET; dq_change_400mv = UNSET;
    r2 = UNSET; c2 = UNSET; r_d2 = UNSET; i_d2_pos = UNSET; i_d2_neg = UNSET; q_d2_tail = UNSET; tau_d2 = UNSET;
    gain1 = UNSET; gbw1 = UNSET; offset1 = UNSET; a2_1 = UNSET; a3_1 = UNSET; x1_min = UNSET; x1_max = UNSET;
    gain2 = UNSET; gbw2 = UNSET; offset2 = UNSET; a2_2 = UNSET; a3_2 = UNSET; x2_min = UNSET; x2_max = UNSET;
    comp_offset = UNSET; vn = UNSET; steps_value = UNSET;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "dobex_model: give +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 0.0;
    if (!$value$plusargs("dac=%s", dac_shape)) dac_shape = "scr";
    noise_on = !$test$plusargs("no_noise");
    noise_from_file = $value$plusargs("noise_file=%s", noise_file);
    if (noise_from_file && !noise_on) $fatal(1, "dobex_model: +noise_file and +no_noise together");
    read_parameters();
    if (noise_from_file) read_noise();
    if (!$value$plusargs("steps=%d", steps)) steps = (steps_value == UNSET) ? 32 : $rtoi(steps_value);
    if (dac_shape == "scr") shape = 0;
    else if (dac_shape == "rz") shape = 1;
    else if (dac_shape == "nrz") shape = 2;
    else $fatal(1, "dobex_model: +dac=%s is not scr, nrz or rz", dac_shape);
    if (jitter_ps < 0.0 || steps < 8 || steps > 1024) $fatal(1, "dobex_model: jitter_ps %g or steps %0d out of range", jitter_ps, steps);

    period = 1.0 / fs;
    h = period / steps;
    k1 = 1.0 / (rin * c1);
    k2 = 1.0 / (r2 * c2);
    decay1 = $exp(-6.283185307179586 * gbw1 * (1.0 + 1.0 / gain1) * h);
    decay2 = $exp(-6.283185307179586 * gbw2 * (1.0 + 1.0 / gain2) * h);
    gain1_share = 1.0 / (1.0 + 1.0 / gain1);
    gain2_share = 1.0 / (1.0 + 1.0 / gain2);
    scr_step = $exp(-h / tau);
    sigma_noise = noise_on ? vn * $sqrt(fs / 2.0) : 0.0;
    sigma_jitter = jitter_ps * 1.0e-12;
    w_nominal = period / 2.0 - t2_delay - t2_advance;
    if (!(w_nominal > 0.0)) $fatal(1, "dobex_model: phi2 window %g s is not positive", w_nominal);
    delivered = 1.0 - $exp(-w_nominal / tau);

    // seeds: xorshift must not start from zero
    noise_state = 64'h9E3779B97F4A7C15 ^ {32'd0, seed};
    jitter_state = 64'hD1B54A32D192ED03 ^ {seed, 32'd0};
    if (noise_state == 0) noise_state = 1;
    if (jitter_state == 0) jitter_state = 1;
    spare_valid[0] = 0;
    spare_valid[1] = 0;

    clear();
    run = 0;
    bs = 0;
  end

  task automatic clear;
    y1 = 0.0; x1 = 0.0; y2 = 0.0; x2 = 0.0;
    decision = 1;
    previous = 1;
    overdrive = 0.0;
    previous_nrz = 0.0;
    spill_charge = 0.0;
    spill_time = 0.0;
    spill_i_d2 = 0.0;
    tail_q = 0.0;
    tail_start = 0.0;
    decided_one = 0;
    edges = 0;
  endtask

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // OTA output after one step towards the x where x + g(x) = y
  function automatic real settle(input real x, input real y, input real gain, input real offset,
                                 input real a2, input real a3, input real decay,
                                 input real low, input real high);
    real target;
    target = (y - offset - a2 * x * x - a3 * x * x * x) / (1.0 + 1.0 / gain);
    return clip(target + (x - target) * decay, low, high);
  endfunction

  // charge of an exponential pulse s exp(-(t - start)/tau)/tau between a and b
  function automatic real scr_charge(input real s, input real start, input real stop,
                                     input real a, input real b);
    real p, q;
    p = a > start ? a : start;
    q = b < stop ? b : stop;
    if (q <= p) return 0.0;
    return s * ($exp(-(p - start) / tau) - $exp(-(q - start) / tau));
  endfunction

  function automatic real overlap(input real start, input real stop, input real a, input real b);
    real p, q;
    p = a > start ? a : start;
    q = b < stop ? b : stop;
    return q > p ? q - p : 0.0;
  endfunction

  // share of a tail exp(-(t - t0) / tau_d2) / tau_d2 that flows between a and b, and before e
  function automatic real tail_share(input real t0, input real e, input real a, input real b);
    real p, q;
    p = a > t0 ? a : t0;
    q = b < e ? b : e;
    if (q <= p) return 0.0;
    return $exp(-(p - t0) / tau_d2) - $exp(-(q - t0) / tau_d2);
  endfunction

  // growth of the SCR charge with the comparator's overdrive v (differential volts), linear in
  // log10 v between the charge deck's inputs of 1, 10, 100 and 400 mV, zero at its 10 mV, and
  // held beyond the ends
  function automatic real overdrive_shift(input real v, input real at_1mv, input real at_100mv,
                                          input real at_400mv);
    real decade;
    decade = $log10(v > 1.0e-3 ? (v < 0.4 ? v : 0.4) : 1.0e-3) + 2.0;
    if (decade < 0.0) return -at_1mv * decade;
    if (decade < 1.0) return at_100mv * decade;
    return at_100mv + (at_400mv - at_100mv) * (decade - 1.0) / $log10(4.0);
  endfunction

  // one clock period from the rising edge, decision already taken

  task automatic step_period;
    real start, stop, u, extra, s, s_nominal, i_d2, a, b, p, q, remaining, remaining_next, vs1, vs2, x1_old, drive, target;
    real spill_time_now, spill_i_d2_now, noise, tail_now, grown;
    integer k, first, last;

    start = period / 2.0 + t2_delay + sigma_jitter * gaussian(1);
    stop = period - t2_advance + sigma_jitter * gaussian(1);
    u = test ? 0.0 : vin;
    if (noise_from_file) begin
      file_noise(noise);
      extra = vos + noise;
    end else
      extra = vos + (noise_on ? sigma_noise * gaussian(0) : 0.0);

    // signed SCR charge a side, by this decision and the one before, and its slope
    if (decision > 0) s = previous > 0 ? q_pos_pos : q_pos_neg;
    else s = previous > 0 ? -q_neg_pos : -q_neg_neg;
    if (decision == previous)
      grown = overdrive_shift(overdrive, dq_same_1mv, dq_same_100mv, dq_same_400mv);
    else
      grown = overdrive_shift(overdrive, dq_change_1mv, dq_change_100mv, dq_change_400mv);
    s = s + (decision > 0 ? grown : -grown) + c_sum * (y1 - x1);
    s_nominal = s * delivered;
    i_d2 = decision > 0 ? i_d2_pos : -i_d2_neg;
    tail_now = decision > 0 ? q_d2_tail : -q_d2_tail;

    // feedback charge and DAC2 conduction of each step
    for (k = 0; k < steps; k = k + 1) begin
      charge1[k] = 0.0;
      on_time[k] = 0.0;
    end
    first = start > 0.0 ? $rtoi(start / h) : 0;
    last = stop < period ? $rtoi(stop / h) : steps - 1;
    if (last >= steps) last = steps - 1;
    remaining = 1.0;
    for (k = first; k <= last; k = k + 1) begin
      a = k * h;
      b = a + h;
      p = a > start ? a : start;
      q = b < stop ? b : stop;
      if (q > p) begin
        on_time[k] = q - p;
        if (shape == 0) begin
          remaining_next = (p == a && q == b) ? remaining * scr_step : $exp(-(q - start) / tau);
          charge1[k] = s * (remaining - remaining_next);
          remaining = remaining_next;
        end else if (shape == 1) begin
          charge1[k] = s_nominal * (q - p) / w_nominal;
        end
      end
    end
    charge1[0] = charge1[0] + spill_charge;
    spill_time_now = spill_time;
    spill_i_d2_now = spill_i_d2;
    spill_time = stop > period ? stop - period : 0.0;
    spill_i_d2 = i_d2;
    if (shape == 0 && stop > period) spill_charge = s * ($exp(-(period - start) / tau) - $exp(-(stop - start) / tau));
    else if (shape == 1) spill_charge = s_nominal * spill_time / w_nominal;
    else spill_charge = 0.0;

    if (shape == 2) begin
      for (k = 0; k < steps; k = k + 1) begin
        a = k * h;
        b = a + h;
        if (b <= start) charge1[k] = previous_nrz * h;
        else if (a >= start) charge1[k] = s_nominal / period * h;
        else charge1[k] = previous_nrz * (start - a) + s_nominal / period * (b - start);
      end
    end

    for (k = 0; k < steps; k = k + 1) begin
      // first integrator; in test mode the mid-points see VCM through Rin/2
      vs1 = y1 - x1;
      drive = test ? extra - 2.0 * vs1 : u + extra - vs1;
      y1 = y1 + k1 * drive * h - 2.0 * charge1[k] / c1;
      x1_old = x1;
      target = (y1 - offset1 - a2_1 * x1 * x1 - a3_1 * x1 * x1 * x1) * gain1_share;
      x1 = target + (x1 - target) * decay1;
      if (x1 > x1_max) x1 = x1_max;
      else if (x1 < x1_min) x1 = x1_min;

      // second integrator, DAC2 and its resistor on the summing nodes only in phi2
      vs2 = y2 - x2;
      y2 = y2 + k2 * (0.5 * (x1_old + x1) - vs2) * h;
      if (on_time[k] > 0.0) y2 = y2 - (2.0 * i_d2 + (vs2 - offset2) / r_d2) * on_time[k] / c2;
      // the tail that DAC2's switched nodes give through R_D2 after phi2, until the switches
      // drive them again: the decision before's from its phi2 end, this decision's from stop
      y2 = y2 - 2.0 * (tail_q * tail_share(tail_start, start, k * h, k * h + h)
                      + tail_now * tail_share(stop, 2.0 * period, k * h, k * h + h)) / c2;
      if (k == 0 && spill_time_now > 0.0) y2 = y2 - (2.0 * spill_i_d2_now + (vs2 - offset2) / r_d2) * spill_time_now / c2;
      target = (y2 - offset2 - a2_2 * x2 * x2 - a3_2 * x2 * x2 * x2) * gain2_share;
      x2 = target + (x2 - target) * decay2;
      if (x2 > x2_max) x2 = x2_max;
      else if (x2 < x2_min) x2 = x2_min;
    end

    previous_nrz = s_nominal / period;
    tail_q = tail_now;
    tail_start = stop - period;
  endtask

  // decision, then the period that follows it
  always @(posedge clk) begin
    if (!en) begin
      clear();
      run = 0;
    end else begin
      if (!run) begin
        edges = edges + 1;
        if (edges >= 2) run = 1;
      end
      if (run) begin
        previous = decision;
        decision = (x2 > comp_offset) ? 1 : -1;
        overdrive = x2 > comp_offset ? x2 - comp_offset : comp_offset - x2;
        decided_one = decision > 0;
        step_period();
      end
    end
  end

  always @(negedge en) begin
    clear();
    run = 0;
  end

  always @(negedge clk) bs <= run && decided_one;

endmodule
