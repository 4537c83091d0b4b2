// Harness of srx_model, alone or under srx_search, in one of the modes search, trial, pattern, ber and carrier
// (+mode=)
module model_tb #(parameter real STEP = 1e-9);
  // QCLK is high for 100 ns at every rate, and +period= (s) sets the period, 200 ns unless given
  localparam real HIGH = 100e-9;
  localparam longint HIGH_STEPS = longint'(HIGH / STEP);
  localparam int HALF_TICK = int'(STEP * 1e12 / 2);
  localparam longint SEARCH_PERIODS = 80;
  real    period_s = 200e-9;
  longint period_steps, low_steps;

  bit clk = 0;
  always #(HALF_TICK) clk = ~clk;

  // model inputs from the harness or the search
  logic       qclk = 0;
  logic       bench_cal = 0, bench_kick = 0;
  logic [4:0] bench_code = 0;
  logic       rf_on = 0, noise_on = 0;
  real        rf_dbm = -200, rf_hz = 2.42e9;
  logic       cal, kick, loud, dout;
  logic [4:0] code;
  real        tank_v, ed_v;

  logic       rst_n = 0, start = 0;
  logic       search_cal, search_kick, busy, done, code0_loud, top_quiet;
  logic [4:0] search_code;
  bit         searching;

  assign cal = searching ? search_cal : bench_cal;
  assign code = searching ? search_code : bench_code;
  // +kick=0 leaves the search's trials to start from the tank's noise alone, as on the chip
  bit kick_on = 1;
  assign kick = searching ? search_kick & kick_on : bench_kick;

  // +verdict=slicer gives the search the slicer's decision in CAL mode, as on the chip, in place of the tank's
  // amplitude against 100 mV
  bit   slicer_verdict;
  logic search_loud;
  assign search_loud = slicer_verdict ? dout : loud;

  srx_search search (.qclk, .rst_n, .start, .loud(search_loud), .cal(search_cal), .code(search_code), .kick(search_kick), .busy,
                     .done, .code0_loud, .top_quiet);

  srx_model #(.STEP(STEP)) model (.clk, .qclk, .cal, .code, .kick, .rf_on, .rf_dbm, .rf_hz, .noise_on, .loud, .dout,
                                  .tank_v, .ed_v, .bank(4'd0), .tune(1'b0), .fdiv());

  // settings
  typedef enum {SEARCH, TRIAL, PATTERN, BER, CARRIER} kind_t;
  kind_t kind;
  string mode, bits, verdict;
  int    trial_code;
  longint count, periods;
  real   p_one, settle_limit;
  longint unsigned pattern_state;

  initial begin
    int value;
    real number;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=");
    if (mode != "search" && mode != "trial" && mode != "pattern" && mode != "ber" && mode != "carrier")
      $fatal(1, "model_tb: unknown mode '%s'", mode);
    searching = mode == "search";
    slicer_verdict = 0;
    if ($value$plusargs("verdict=%s", verdict)) begin
      if (verdict != "slicer" && verdict != "amplitude") $fatal(1, "model_tb: unknown +verdict=%s", verdict);
      slicer_verdict = verdict == "slicer";
    end
    kind = mode == "search" ? SEARCH : mode == "trial" ? TRIAL : mode == "pattern" ? PATTERN : mode == "ber" ? BER :
           CARRIER;
    trial_code = 0;
    if ($value$plusargs("code=%d", value)) trial_code = value;
    else if (mode != "search") $fatal(1, "model_tb: mode %s needs +code=", mode);
    if (trial_code < 0 || trial_code > 31) $fatal(1, "model_tb: +code=%0d is no DAC code", trial_code);
    bench_code = 5'(trial_code);
    if ($value$plusargs("dbm=%f", number)) rf_dbm = number;
    if ($value$plusargs("hz=%f", number)) rf_hz = number;
    p_one = 0.5;
    if ($value$plusargs("p_one=%f", number)) p_one = number;
    settle_limit = 200e-6;
    if ($value$plusargs("settle=%f", number)) settle_limit = number;
    pattern_state = 64'h2545F4914F6CDD1D;
    if ($value$plusargs("seed=%d", value)) pattern_state ^= 64'(value) * 64'h9E3779B97F4A7C15;
    if (pattern_state == 0) pattern_state = 1;

    if (mode == "pattern") begin
      if (!$value$plusargs("bits=%s", bits) || bits.len() == 0) $fatal(1, "model_tb: pattern needs +bits=");
      for (int k = 0; k < bits.len(); k++)
        if (bits[k] != "0" && bits[k] != "1") $fatal(1, "model_tb: +bits=%s is not a string of 0 and 1", bits);
      count = longint'(bits.len());
    end
    if ((mode == "trial" || mode == "search") && $value$plusargs("noise=%d", value)) noise_on = value != 0;
    if (mode == "search" && $value$plusargs("kick=%d", value)) kick_on = value != 0;
    if (mode == "ber") begin
      if (!$value$plusargs("bits=%d", count) || count < 1) $fatal(1, "model_tb: ber needs +bits=COUNT");
      if (!(p_one >= 0 && p_one <= 1)) $fatal(1, "model_tb: +p_one=%g is no probability", p_one);
      noise_on = 1;
    end
    if (mode == "carrier") begin
      periods = 2;
      if ($value$plusargs("periods=%d", value)) periods = longint'(value);
      if (periods < 1) $fatal(1, "model_tb: carrier needs one period or more");
      if ($value$plusargs("cal=%d", value)) bench_cal = value != 0;
    end
    if (mode != "search" && mode != "trial" && !$test$plusargs("dbm=")) $fatal(1, "model_tb: %s needs +dbm=", mode);
    if (mode != "search" && mode != "trial" && !$test$plusargs("hz=")) $fatal(1, "model_tb: %s needs +hz=", mode);
    if (STEP * 1e12 / 2 - real'(HALF_TICK) > 1e-6 || real'(HALF_TICK) - STEP * 1e12 / 2 > 1e-6 ||
        real'(HIGH_STEPS) * STEP - HIGH > 1e-15 || HIGH - real'(HIGH_STEPS) * STEP > 1e-15)
      $fatal(1, "model_tb: a STEP of %g s is no even count of picoseconds or does not divide QCLK's high time", STEP);
    if ($value$plusargs("period=%f", number)) period_s = number;
    period_steps = longint'(period_s / STEP);
    if (real'(period_steps) * STEP - period_s > 1e-6 * STEP || period_s - real'(period_steps) * STEP > 1e-6 * STEP)
      $fatal(1, "model_tb: a period of %g s is no whole number of %g s steps", period_s, STEP);
    // the strobe, the hold-off and the LNA's rest all lie in the low time
    if (period_steps < 2 * HIGH_STEPS)
      $fatal(1, "model_tb: a period of %g s is shorter than twice QCLK's high time", period_s);
    low_steps = period_steps - HIGH_STEPS;
  end

  function automatic bit random_bit();
    pattern_state ^= pattern_state >> 12;
    pattern_state ^= pattern_state << 25;
    pattern_state ^= pattern_state >> 27;
    return real'((pattern_state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0 < p_one;
  endfunction

  // The model sees what is assigned at one edge on the next, and its outputs lag it by one more, so the
  // harness reads the model's state at a QCLK edge one step after it drives that edge.
  longint step = 0;
  longint period, phase, sample;
  longint kicked_at = 64'd1 << 40;
  real    peak, last_sample;
  real    power_sum = 0;
  longint power_count = 0;
  bit     sent, sent_last, have_last;
  longint errors = 0, ones = 0, zeros = 0, false_ones = 0, missed_ones = 0;

  always @(posedge clk) begin
    period = step / period_steps;
    phase = step % period_steps;
    qclk <= phase >= low_steps;

    case (kind)
      SEARCH: begin
        if (step == 1 && slicer_verdict && !model.has_rf)
          $fatal(1, "model_tb: the slicer's verdict needs the detector and slicer tables");
        rst_n <= period >= 1;
        start <= period == 2;
        if (period >= 4 && done && !busy) begin
          $display("found_code = %0d", search_code);
          $display("code0_loud = %0d", code0_loud);
          $display("top_quiet = %0d", top_quiet);
          $display("search_periods = %0d", period);
          $finish;
        end
        if (period > SEARCH_PERIODS) $fatal(1, "model_tb: the search is not done after %0d periods", SEARCH_PERIODS);
      end

      TRIAL: begin
        if (period == 0 && phase == low_steps) bench_cal <= 0;
        if (period == 1 && phase == low_steps) begin
          bench_cal <= 1;
          bench_kick <= 1;
          kicked_at = step + 1;
          peak = 0;
          have_last = 0;
        end
        if (period == 2 && phase == low_steps) bench_kick <= 0;
        if (period >= 1 && step - kicked_at >= longint'(1.00e-6 / STEP) && step - kicked_at <= longint'(1.05e-6 / STEP))
          if (tank_v > peak) peak = tank_v;
        if (period >= 1 && step - kicked_at == longint'(1.00e-6 / STEP)) begin
          $display("verdict_v = %.9e", tank_v);
          $display("verdict_dout = %0d", dout);
        end
        if (period >= 1 && step - kicked_at == longint'(1.05e-6 / STEP)) begin
          $display("peak_v = %.9e", peak);
          if (settle_limit == 0) $finish;
        end

        // with noise, the mean square over the run from 5 us after the kick
        if (noise_on && period >= 2 && real'(step - kicked_at) * STEP >= 5e-6 && phase % 8 == 0) begin
          power_sum += tank_v * tank_v;
          power_count++;
        end
        if (noise_on && period >= 2 && real'(step - kicked_at) * STEP >= settle_limit) begin
          if (power_count < 100) $fatal(1, "model_tb: +settle=%g s leaves too few noise samples", settle_limit);
          $display("noise_var_v2 = %.9e", power_sum / power_count / 2);
          $display("settled_v = %.9e", $sqrt(power_sum / power_count));
          $finish;
        end

        // settled: dead, or still to 1e-7 over 100 ns
        if (!noise_on && period >= 8 && phase % HIGH_STEPS == 1) begin
          if (have_last && (tank_v < 1e-7 || (tank_v > 1e-3 && (tank_v - last_sample < 1e-7 * tank_v) &&
                                              (last_sample - tank_v < 1e-7 * tank_v)))) begin
            $display("settled_v = %.9e", tank_v);
            $display("settled_us = %.4f", real'(step - kicked_at) * STEP * 1e6);
            $finish;
          end
          last_sample = tank_v;
          have_last = 1;
        end
        if (!noise_on && settle_limit > 0 && real'(step - kicked_at) * STEP > settle_limit && period >= 2)
          $fatal(1, "model_tb: the tank has not settled %g s after the kick (%.6e V)", settle_limit, tank_v);
      end

      PATTERN, BER: begin
        // bit k spans period k, its strobe is the QCLK falling edge that ends it, and DOUT is read at the
        // rising edge after the strobe
        if (phase == 0 && period < count) begin
          sent_last = sent;
          sent = kind == PATTERN ? bits[int'(period)] == "1" : random_bit();
          rf_on <= sent;
        end
        if (phase == 0 && period == count) begin
          sent_last = sent;
          rf_on <= 0;
        end
        if (kind == PATTERN && phase == 1 && period >= 1) $display("sep%0d = %.9e", period - 1, ed_v);
        if (phase == low_steps + 1 && period >= 1) begin
          if (kind == PATTERN) $display("bit%0d = %0d", period - 1, dout);
          if (sent_last) ones++;
          else zeros++;
          if (dout != sent_last) errors++;
          if (dout && !sent_last) false_ones++;
          if (!dout && sent_last) missed_ones++;
          if (period == count) begin
            $display("errors = %0d", errors);
            $display("ones = %0d", ones);
            $display("zeros = %0d", zeros);
            $display("false_ones = %0d", false_ones);
            $display("missed_ones = %0d", missed_ones);
            $finish;
          end
        end
      end

      // The carrier stays on, and every step of the last period, as the model sees it two steps later, prints
      // the tank and the stretch that the model ran last: its tail current and frame, the middle of the stretch
      // and the end of the step, both against the model's own QCLK rise.
      CARRIER: begin
        rf_on <= 1;
        if (step >= (periods - 1) * period_steps + 2 && step < periods * period_steps + 2) begin
          sample = step - (periods - 1) * period_steps - 2;
          $display("tank_%0d = %.12e", sample, tank_v);
          $display("tail_%0d = %.12e", sample, model.tail_now);
          $display("frame_%0d = %.12e", sample, model.frame_now);
          $display("middle_%0d = %.12e", sample, model.middle_now);
          $display("clock_%0d = %.12e", sample, model.clock_now);
        end
        if (step == periods * period_steps + 2) $finish;
      end

      default: ;
    endcase
    step <= step + 1;
  end
endmodule
