// Real-number model of the SRX front end in the complex envelope, advanced by STEP at every clk rising edge.
// The tank envelope follows dA/dt = -G(I, |A|) A / 2C + i_in / 2C in a frame that runs at the tank's own
// resonance, where the quench or CAL mode sets the tail current I and i_in is the LNA's current plus white
// noise. G, C and the resonance follow I along the per-code tables, so the sawtooth detunes the tank as it
// pushes it. Every step is solved exactly with I and the drive held, and is split where the DAC window or SCLK
// falls inside it, so STEP can be coarse. The detector follows its table with its own rise and fall time
// constants, and the slicer compares it with the threshold at SCLK.
module srx_model #(parameter real STEP = 0.25e-9) (
  input  logic       clk,
  input  logic       qclk,
  input  logic       cal,
  input  logic [4:0] code,
  input  logic       kick,
  input  logic [3:0] bank,
  input  logic       tune,
  input  logic       rf_on,
  input  real        rf_dbm,
  input  real        rf_hz,
  input  logic       noise_on,
  output logic       loud,
  output logic       dout,
  output real        tank_v,
  output real        ed_v,
  output logic       fdiv
);
  localparam real PI = 3.14159265358979323846;
  localparam real HALF_PERIOD = 100e-9;
  localparam real LOUD_V = 0.1;
  localparam real KICK_AMPS = 2e-6;
  localparam real KICK_WIDTH = 1e-9;
  localparam real KICK_EDGE = 100e-12;
  localparam real SOURCE_OHMS = 50.0;
  localparam int CODES = 32;
  localparam int MAX_VALUES = 1024;
  localparam int MAX_COMP_I = 16;
  localparam int MAX_COMP_A = 64;
  localparam int NAMES = 30;
  localparam int RF_FIRST = 17;  // lna_f
  localparam int RF_LAST = 25;   // noise_i
  localparam int TUNE_F = 27;
  localparam int TUNE_CODE = 28;
  localparam int TUNE_START = 29;
  localparam int BANKS = 16;
  localparam real PRESCALE = 16.0;

  // corner parameters, from the file
  real vdd, temp, table_bank;
  real f0[CODES], g_net[CODES], c_tank[CODES], i_dac[CODES];
  real g_off, c_off;
  real f_off;  // code 0's tank with the pair off, from f0 and c_off
  real comp_i[MAX_COMP_I], comp_a[MAX_COMP_A], comp_g[MAX_COMP_I * MAX_COMP_A];
  int  comp_i_count, comp_a_count, comp_g_count;
  real t_dac_on, t_hold, t_sclk;
  real ramp_t[MAX_VALUES], ramp_i[MAX_VALUES], lift_i[MAX_VALUES];
  int  ramp_t_count, ramp_i_count, lift_i_count;
  real lna_f[MAX_VALUES], lna_gm[MAX_VALUES];
  int  lna_f_count, lna_gm_count;
  real det_a[MAX_VALUES], det_v[MAX_VALUES];
  int  det_a_count, det_v_count;
  real det_tau_rise, det_tau_fall;
  real threshold, threshold_sigma;
  real noise_i;
  // Per bank code: the lowest DAC code that starts in the time srx_tune allows (32 where none), its start time,
  // and the running frequency at the code that srx_tune counts at (0 where none). The tank runs at that one
  // frequency at every code from the lowest up.
  real tune_f[BANKS], tune_code[BANKS], tune_start[BANKS];
  bit  has_rf;  // the LNA, detector, slicer and noise tables, which runs in CAL mode alone can do without
  bit  has_tune;

  // bench overrides: +i_tail= (A), +saw_time= and +saw_size= (scales), +threshold_shift= (sigmas), +seed=
  real tail_override, saw_time, saw_size, threshold_shift;
  longint unsigned seed;

  // --------------------------------------------------------------------------------------------------
  // parameter file

  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 6) return 0;
    for (int index = 0; index < text.len(); index++)
      if (text[index] < "0" || text[index] > "9") return 0;
    return 1;
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic int name_index(string name);
    case (name)
      "vdd": return 0;
      "temp": return 1;
      "bank": return 2;
      "f0": return 3;
      "g_net": return 4;
      "c_tank": return 5;
      "i_dac": return 6;
      "g_off": return 7;
      "c_off": return 8;
      "comp_i": return 9;
      "comp_a": return 10;
      "comp_g": return 11;
      "t_dac_on": return 12;
      "t_hold": return 13;
      "t_sclk": return 14;
      "ramp_t": return 15;
      "ramp_i": return 16;
      "lna_f": return 17;
      "lna_gm": return 18;
      "det_a": return 19;
      "det_v": return 20;
      "det_tau_rise": return 21;
      "det_tau_fall": return 22;
      "threshold": return 23;
      "threshold_sigma": return 24;
      "noise_i": return 25;
      "lift_i": return 26;
      "tune_f": return 27;
      "tune_code": return 28;
      "tune_start": return 29;
      default: return -1;
    endcase
  endfunction

  function automatic string index_name(int index);
    string names[NAMES] = '{"vdd", "temp", "bank", "f0", "g_net", "c_tank", "i_dac", "g_off", "c_off", "comp_i",
                            "comp_a", "comp_g", "t_dac_on", "t_hold", "t_sclk", "ramp_t", "ramp_i", "lna_f",
                            "lna_gm", "det_a", "det_v", "det_tau_rise", "det_tau_fall", "threshold",
                            "threshold_sigma", "noise_i", "lift_i", "tune_f", "tune_code", "tune_start"};
    return names[index];
  endfunction

  // count a name must have: 1, CODES, or 0 for a table whose length the file sets
  function automatic int fixed_count(int index);
    case (index)
      3, 4, 5, 6: return CODES;
      27, 28, 29: return BANKS;
      9, 10, 11, 15, 16, 17, 18, 19, 20, 26: return 0;
      default: return 1;
    endcase
  endfunction

  function automatic int table_limit(int index);
    case (index)
      9: return MAX_COMP_I;
      10: return MAX_COMP_A;
      11: return MAX_COMP_I * MAX_COMP_A;
      default: return MAX_VALUES;
    endcase
  endfunction

  task automatic store(int index, real values[MAX_VALUES], int count);
    for (int k = 0; k < count; k++) begin
      case (index)
        0: vdd = values[k];
        1: temp = values[k];
        2: table_bank = values[k];
        3: f0[k] = values[k];
        4: g_net[k] = values[k];
        5: c_tank[k] = values[k];
        6: i_dac[k] = values[k];
        7: g_off = values[k];
        8: c_off = values[k];
        9: comp_i[k] = values[k];
        10: comp_a[k] = values[k];
        11: comp_g[k] = values[k];
        12: t_dac_on = values[k];
        13: t_hold = values[k];
        14: t_sclk = values[k];
        15: ramp_t[k] = values[k];
        16: ramp_i[k] = values[k];
        17: lna_f[k] = values[k];
        18: lna_gm[k] = values[k];
        19: det_a[k] = values[k];
        20: det_v[k] = values[k];
        21: det_tau_rise = values[k];
        22: det_tau_fall = values[k];
        23: threshold = values[k];
        24: threshold_sigma = values[k];
        25: noise_i = values[k];
        26: lift_i[k] = values[k];
        27: tune_f[k] = values[k];
        28: tune_code[k] = values[k];
        29: tune_start[k] = values[k];
        default: ;
      endcase
    end
    case (index)
      9: comp_i_count = count;
      10: comp_a_count = count;
      11: comp_g_count = count;
      15: ramp_t_count = count;
      16: ramp_i_count = count;
      17: lna_f_count = count;
      18: lna_gm_count = count;
      19: det_a_count = count;
      20: det_v_count = count;
      26: lift_i_count = count;
      default: ;
    endcase
  endtask

  task automatic load_parameters(string path);
    int file;
    int line_number = 0;
    string line;
    string tokens[$];
    bit seen[NAMES];
    real values[MAX_VALUES];
    int index, count, start;
    real number;
    int rf_seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "srx_model: can't open the parameter file '%s'", path);
    for (int k = 0; k < NAMES; k++) seen[k] = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;

      // split on white space
      tokens.delete();
      start = -1;
      for (int position = 0; position <= line.len(); position++) begin
        if (position == line.len() || is_space(line[position])) begin
          if (start >= 0) tokens.push_back(line.substr(start, position - 1));
          start = -1;
        end else if (start < 0) begin
          start = position;
        end
      end
      if (tokens.size() == 0 || tokens[0][0] == "#") continue;

      index = name_index(tokens[0]);
      if (index < 0) $fatal(1, "srx_model: %s line %0d: unknown name '%s'", path, line_number, tokens[0]);
      if (seen[index]) $fatal(1, "srx_model: %s line %0d: '%s' given twice", path, line_number, tokens[0]);
      if (tokens.size() < 2 || !is_count(tokens[1]))
        $fatal(1, "srx_model: %s line %0d: '%s' has no count", path, line_number, tokens[0]);
      count = tokens[1].atoi();
      if (count < 1 || count > table_limit(index) || (fixed_count(index) != 0 && count != fixed_count(index)))
        $fatal(1, "srx_model: %s line %0d: '%s' has a count of %0d", path, line_number, tokens[0], count);
      if (tokens.size() != count + 2)
        $fatal(1, "srx_model: %s line %0d: '%s' has %0d values for a count of %0d", path, line_number, tokens[0],
               tokens.size() - 2, count);
      for (int k = 0; k < count; k++) begin
        if (!is_number(tokens[k + 2]))
          $fatal(1, "srx_model: %s line %0d: '%s' value %0d is '%s'", path, line_number, tokens[0], k, tokens[k + 2]);
        number = tokens[k + 2].atoreal();
        if (number != number || number - number != 0.0)
          $fatal(1, "srx_model: %s line %0d: '%s' value %0d is not finite", path, line_number, tokens[0], k);
        values[k] = number;
      end
      store(index, values, count);
      seen[index] = 1;
    end
    $fclose(file);

    // the signal chain's tables come all together or not at all
    rf_seen = 0;
    for (int k = RF_FIRST; k <= RF_LAST; k++) rf_seen += seen[k];
    if (rf_seen != 0 && rf_seen != RF_LAST - RF_FIRST + 1)
      $fatal(1, "srx_model: %s has only %0d of the %0d tables of the LNA, detector, slicer and noise", path, rf_seen,
             RF_LAST - RF_FIRST + 1);
    has_rf = rf_seen != 0;
    // so do the tuning tables
    has_tune = seen[TUNE_F];
    if (seen[TUNE_CODE] != has_tune || seen[TUNE_START] != has_tune)
      $fatal(1, "srx_model: %s needs tune_f, tune_code and tune_start together", path);
    for (int k = 0; k < NAMES; k++)
      if (!seen[k] && !(k >= RF_FIRST && k <= RF_LAST) && !(k >= TUNE_F && k <= TUNE_START))
        $fatal(1, "srx_model: %s has no '%s'", path, index_name(k));
    check_parameters(path);
  endtask

  task automatic check_parameters(string path);
    for (int k = 0; k < CODES; k++) begin
      if (!(f0[k] > 0 && c_tank[k] > 0)) $fatal(1, "srx_model: %s: f0 or c_tank of code %0d is not positive", path, k);
      if (k > 0 && !(i_dac[k] > i_dac[k - 1])) $fatal(1, "srx_model: %s: i_dac does not rise at code %0d", path, k);
    end
    if (!(i_dac[0] > 0)) $fatal(1, "srx_model: %s: i_dac of code 0 is not positive", path);
    if (!(g_off > 0 && c_off > 0)) $fatal(1, "srx_model: %s: g_off and c_off must be positive", path);
    if (comp_g_count != comp_i_count * comp_a_count)
      $fatal(1, "srx_model: %s: comp_g has %0d values for %0d currents and %0d amplitudes", path, comp_g_count,
             comp_i_count, comp_a_count);
    for (int k = 1; k < comp_i_count; k++)
      if (!(comp_i[k] > comp_i[k - 1])) $fatal(1, "srx_model: %s: comp_i does not rise", path);
    for (int k = 1; k < comp_a_count; k++)
      if (!(comp_a[k] > comp_a[k - 1])) $fatal(1, "srx_model: %s: comp_a does not rise", path);
    if (!(comp_a[0] > 0 && comp_a[0] <= 5e-3)) $fatal(1, "srx_model: %s: comp_a[0] must lie in (0, 5 mV]", path);
    if (ramp_t_count != ramp_i_count || ramp_t_count != lift_i_count)
      $fatal(1, "srx_model: %s: ramp_t, ramp_i and lift_i differ in length", path);
    if (lna_f_count != lna_gm_count) $fatal(1, "srx_model: %s: lna_f and lna_gm differ in length", path);
    if (det_a_count != det_v_count) $fatal(1, "srx_model: %s: det_a and det_v differ in length", path);
    for (int k = 1; k < ramp_t_count; k++)
      if (!(ramp_t[k] > ramp_t[k - 1])) $fatal(1, "srx_model: %s: ramp_t does not rise", path);
    for (int k = 1; k < lna_f_count; k++)
      if (!(lna_f[k] > lna_f[k - 1])) $fatal(1, "srx_model: %s: lna_f does not rise", path);
    for (int k = 1; k < det_a_count; k++)
      if (!(det_a[k] > det_a[k - 1])) $fatal(1, "srx_model: %s: det_a does not rise", path);
    if (has_rf && det_a[0] != 0.0) $fatal(1, "srx_model: %s: det_a[0] must be 0", path);
    if (has_rf && !(det_tau_rise > 0 && det_tau_fall > 0))
      $fatal(1, "srx_model: %s: the detector's time constants must be positive", path);
    if (!(t_dac_on > 0 && t_dac_on < HALF_PERIOD && t_hold >= 0 && t_hold < HALF_PERIOD && t_sclk >= 0 &&
          t_sclk < HALF_PERIOD))
      $fatal(1, "srx_model: %s: t_dac_on, t_hold or t_sclk lies outside a half period", path);
    if (has_rf && !(threshold > 0 && threshold_sigma >= 0)) $fatal(1, "srx_model: %s: threshold must be positive", path);
    if (has_rf && !(noise_i >= 0)) $fatal(1, "srx_model: %s: noise_i is negative", path);
    for (int k = 0; k < BANKS; k++)
      if (has_tune && !(tune_f[k] >= 0 && tune_start[k] >= 0 && tune_code[k] >= 0 && tune_code[k] <= CODES &&
                        tune_code[k] == $floor(tune_code[k]) && (tune_f[k] > 0) == (tune_code[k] < CODES)))
        $fatal(1, "srx_model: %s: the tuning tables of bank code %0d don't fit together", path, k);
  endtask

  // --------------------------------------------------------------------------------------------------
  // tables

  // Linear in a rising table, held at both ends. The search starts from the last segment used, because
  // the ramp and the detector move little from one step to the next.
  `define SRX_HELD(NAME, XS, YS, COUNT) \
  int NAME``_segment = 1; \
  function automatic real NAME(real x); \
    int k; \
    if (COUNT == 1 || x <= XS[0]) return YS[0]; \
    if (x >= XS[COUNT - 1]) return YS[COUNT - 1]; \
    k = NAME``_segment; \
    while (k > 1 && x <= XS[k - 1]) k--; \
    while (x > XS[k]) k++; \
    NAME``_segment = k; \
    return YS[k - 1] + (YS[k] - YS[k - 1]) * (x - XS[k - 1]) / (XS[k] - XS[k - 1]); \
  endfunction

  `SRX_HELD(ramp_at, ramp_t, ramp_i, ramp_t_count)
  `SRX_HELD(lift_at, ramp_t, lift_i, ramp_t_count)
  `SRX_HELD(lna_at, lna_f, lna_gm, lna_f_count)
  `SRX_HELD(detector_at, det_a, det_v, det_a_count)

  // Small-signal tank against tail current: linear in the per-code tables and extrapolated past the top. Below
  // code 0's current G, C and the resonance go linearly to those of the tank with the pair off, which rings at
  // f0 sqrt(c_tank / c_off) of code 0.
  int current_segment = 1;
  task automatic tank_at(input real current, output real conductance, output real capacitance,
                         output real frequency);
    int k = current_segment;
    real share;
    if (current < i_dac[0]) begin
      share = current > 0 ? current / i_dac[0] : 0.0;
      conductance = g_off + share * (g_net[0] - g_off);
      capacitance = c_off + share * (c_tank[0] - c_off);
      frequency = f_off + share * (f0[0] - f_off);
    end else begin
      while (k > 1 && current <= i_dac[k - 1]) k--;
      while (k < CODES - 1 && current > i_dac[k]) k++;
      current_segment = k;
      share = (current - i_dac[k - 1]) / (i_dac[k] - i_dac[k - 1]);
      conductance = g_net[k - 1] + share * (g_net[k] - g_net[k - 1]);
      capacitance = c_tank[k - 1] + share * (c_tank[k] - c_tank[k - 1]);
      frequency = f0[k - 1] + share * (f0[k] - f0[k - 1]);
      // no tail current can lose more than the tank with the pair off
      if (conductance > g_off) conductance = g_off;
    end
  endtask

  function automatic real compression_at(int row, real amplitude);
    int k = 1;
    if (comp_a_count == 1 || amplitude <= comp_a[0]) return comp_g[row * comp_a_count];
    if (amplitude >= comp_a[comp_a_count - 1]) return comp_g[row * comp_a_count + comp_a_count - 1];
    while (amplitude > comp_a[k]) k++;
    return comp_g[row * comp_a_count + k - 1] + (comp_g[row * comp_a_count + k] - comp_g[row * comp_a_count + k - 1]) *
           (amplitude - comp_a[k - 1]) / (comp_a[k] - comp_a[k - 1]);
  endfunction

  // comp_g(I, A) - comp_g(I, comp_a[0]), bilinear, held at the ends
  function automatic real compression(real current, real amplitude);
    int k = 1;
    real share, low, high;
    if (comp_i_count == 1 || current <= comp_i[0])
      return compression_at(0, amplitude) - compression_at(0, comp_a[0]);
    if (current >= comp_i[comp_i_count - 1])
      return compression_at(comp_i_count - 1, amplitude) - compression_at(comp_i_count - 1, comp_a[0]);
    while (current > comp_i[k]) k++;
    share = (current - comp_i[k - 1]) / (comp_i[k] - comp_i[k - 1]);
    low = compression_at(k - 1, amplitude) - compression_at(k - 1, comp_a[0]);
    high = compression_at(k, amplitude) - compression_at(k, comp_a[0]);
    return low + share * (high - low);
  endfunction

  function automatic real kick_projection(real frequency, real capacitance);
    real omega = 2 * PI * frequency;
    real spread = $sin(omega * KICK_EDGE / 2) / (omega * KICK_EDGE / 2);
    real peak = 2 * KICK_AMPS * $sin(omega * KICK_WIDTH / 2) * spread / (omega * capacitance);
    return peak < 0 ? -peak : peak;
  endfunction

  // --------------------------------------------------------------------------------------------------
  // noise source: xorshift64* and Box-Muller

  longint unsigned state;
  real spare_normal;
  bit has_spare;

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real x, y, size;
    if (has_spare) begin
      has_spare = 0;
      return spare_normal;
    end
    // Marsaglia's polar method, a pair per accepted point
    do begin
      x = 2 * uniform() - 1;
      y = 2 * uniform() - 1;
      size = x * x + y * y;
    end while (size >= 1 || size == 0);
    size = $sqrt(-2 * $ln(size) / size);
    spare_normal = y * size;
    has_spare = 1;
    return x * size;
  endfunction

  // --------------------------------------------------------------------------------------------------
  // state

  real envelope_re, envelope_im;   // tank envelope, peak differential volts
  real detector;                   // EDO - EDR above rest
  real drive_phase;                // carrier phase against the tank frame
  real since_rise, since_fall;
  bit  qclk_last, kick_last, strobe_due, decision;
  real rise_share, fall_share;

  // the last stretch's tail current and frame, and when they held, for the harness
  real tail_now, frame_now, middle_now, clock_now;
  real last_tail, last_frame, last_middle;

  // factors of the last stretch, reused while the tank's rate, the span and the offset stay put
  real last_rate, last_span, last_capacitance, last_offset;
  real decay, sigma, gain_re, gain_im;
  real last_target;

  initial begin
    string path;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "srx_model: no +params= file given");
    load_parameters(path);
    f_off = f0[0] * $sqrt(c_tank[0] / c_off);

    tail_override = 0;
    saw_time = 1;
    saw_size = 1;
    threshold_shift = 0;
    seed = 1;
    if ($value$plusargs("i_tail=%f", value)) tail_override = value;
    if ($value$plusargs("saw_time=%f", value)) saw_time = value;
    if ($value$plusargs("saw_size=%f", value)) saw_size = value;
    if ($value$plusargs("threshold_shift=%f", value)) threshold_shift = value;
    if ($value$plusargs("seed=%d", seed)) ;
    if (STEP <= 0 || STEP > 2e-9) $fatal(1, "srx_model: STEP of %g s is outside (0, 2 ns]", STEP);
    if (tail_override < 0) $fatal(1, "srx_model: +i_tail= must be positive");
    if (!(saw_time > 0 && saw_size >= 0)) $fatal(1, "srx_model: +saw_time= must be positive, +saw_size= not negative");

    state = seed * 64'h9E3779B97F4A7C15 + 64'h632BE59BD9B4E019;
    if (state == 0) state = 64'h632BE59BD9B4E019;
    phase_state = seed * 64'hD1B54A32D192ED03 + 64'h8CB92BA72F3D8DD7;
    if (phase_state == 0) phase_state = 64'h8CB92BA72F3D8DD7;
    has_spare = 0;
    rise_share = has_rf ? 1 - $exp(-STEP / det_tau_rise) : 0.0;
    fall_share = has_rf ? 1 - $exp(-STEP / det_tau_fall) : 0.0;
    last_rate = 0;
    last_span = 0;
    last_capacitance = 0;
    last_offset = 0;
    last_target = 0;
    last_tail = 0;
    last_frame = 0;
    last_middle = 0;

    envelope_re = 0;
    envelope_im = 0;
    detector = 0;
    drive_phase = 0;
    since_rise = 1.0;
    since_fall = 1.0;
    qclk_last = 0;
    kick_last = 0;
    strobe_due = 0;
    decision = 0;
    loud = 0;
    dout = 0;
    tank_v = 0;
    ed_v = 0;
  end

  // In normal mode RUN is high from the QCLK rise to t_hold after the fall. The sawtooth runs while it is
  // high, and the DAC from t_dac_on on, with its own excess over the CAL current. Both tables run from the
  // rise, so they follow the window wherever it opens.
  function automatic real tail_current(real dac_current, bit high, real rise, real fall);
    bit run, dac_on;
    if (cal) return dac_current;
    run = high || fall < t_hold;
    dac_on = run && rise >= t_dac_on;
    return (dac_on ? dac_current + lift_at(rise) : 0.0) + (run ? saw_size * ramp_at(rise / saw_time) : 0.0);
  endfunction

  // (e^x - 1) / x for complex x
  task automatic phi1(input real x_re, input real x_im, output real y_re, output real y_im);
    real size = x_re * x_re + x_im * x_im;
    real grow, e_re, e_im;
    if (size < 1e-8) begin
      // 1 + x/2 + x^2/6
      y_re = 1 + x_re / 2 + (x_re * x_re - x_im * x_im) / 6;
      y_im = x_im / 2 + x_re * x_im / 3;
    end else begin
      grow = $exp(x_re);
      e_re = grow * $cos(x_im) - 1;
      e_im = grow * $sin(x_im);
      y_re = (e_re * x_re + e_im * x_im) / size;
      y_im = (e_im * x_re - e_re * x_im) / size;
    end
  endtask

  // One stretch of constant switches, length span, from the present state. The frame runs at the resonance of
  // the stretch's tail current, so the carrier's phase against it advances at the carrier's offset from there.
  task automatic advance(real span, real current, real drive, real carrier_hz);
    real conductance, capacitance, frequency, offset, rate, size, variance, target, share, tau;
    size = $sqrt(envelope_re * envelope_re + envelope_im * envelope_im);
    tank_at(current, conductance, capacitance, frequency);
    if (current > 0 && size <= comp_a[comp_a_count - 1]) begin
      conductance += compression(current, size);
    end else if (current > 0) begin
      // Past the table the pair switches fully, so the fundamental of its current stops growing and its share
      // of G falls as 1/A. Held at the table's end instead, G stays negative at the codes far above critical
      // and the envelope grows without bound, which no quench can clear.
      conductance += compression(current, comp_a[comp_a_count - 1]);
      conductance = g_off + (conductance - g_off) * comp_a[comp_a_count - 1] / size;
    end
    offset = 2 * PI * (carrier_hz - frequency);
    rate = conductance / (2 * capacitance);
    last_tail = current;
    last_frame = frequency;

    if (rate != last_rate || span != last_span || capacitance != last_capacitance || offset != last_offset) begin
      decay = $exp(-rate * span);
      // exact variance of an Ornstein-Uhlenbeck step, each quadrature with the two-sided density noise_i
      if (rate * span > -1e-6 && rate * span < 1e-6) variance = span;
      else variance = (1 - decay * decay) / (2 * rate);
      sigma = $sqrt(variance * noise_i) / (2 * capacitance);
      // the drive's phasor over the stretch: span e^(-rate span) phi1((rate + j offset) span) / 2C
      phi1(rate * span, offset * span, gain_re, gain_im);
      gain_re *= decay * span / (2 * capacitance);
      gain_im *= decay * span / (2 * capacitance);
      last_rate = rate;
      last_span = span;
      last_capacitance = capacitance;
      last_offset = offset;
    end

    envelope_re *= decay;
    envelope_im *= decay;
    if (drive != 0) begin
      envelope_re += drive * ($cos(drive_phase) * gain_re - $sin(drive_phase) * gain_im);
      envelope_im += drive * ($cos(drive_phase) * gain_im + $sin(drive_phase) * gain_re);
    end
    if (noise_on && sigma > 0) begin
      envelope_re += sigma * normal();
      envelope_im += sigma * normal();
    end

    drive_phase += offset * span;
    if (drive_phase > PI || drive_phase < -PI) drive_phase -= 2 * PI * $floor((drive_phase + PI) / (2 * PI));

    // the detector's target moves linearly over the stretch, which a first-order lag follows exactly
    size = $sqrt(envelope_re * envelope_re + envelope_im * envelope_im);
    if (!has_rf) return;
    target = detector_at(size);
    tau = target > detector ? det_tau_rise : det_tau_fall;
    if (span == STEP) share = target > detector ? rise_share : fall_share;
    else share = 1 - $exp(-span / tau);
    detector = target + (detector - last_target) * (1 - share) - (target - last_target) * tau / span * share;
    last_target = target;
  endtask

  real dac_current, drive, carrier_amps, current, conductance, capacitance, frequency;
  real last_dbm = 1e9, last_hz = -1;
  real elapsed, boundary, event_at, middle, trip;
  bit  high;

  always @(posedge clk) begin
    // edges at the start of the step
    if (qclk && !qclk_last) since_rise = 0;
    if (!qclk && qclk_last) begin
      since_fall = 0;
      strobe_due = 1;
    end
    qclk_last = qclk;
    high = qclk;

    dac_current = tail_override > 0 ? tail_override : i_dac[code];
    if (kick && !kick_last) begin
      tank_at(tail_current(dac_current, high, since_rise, since_fall), conductance, capacitance, frequency);
      envelope_re += kick_projection(frequency, capacitance);
    end
    kick_last = kick;

    if (rf_dbm != last_dbm || rf_hz != last_hz) begin
      // peak EMF of a matched 50 ohm source times the LNA's transconductance
      carrier_amps = !has_rf ? 0.0 : lna_at(rf_hz) * $sqrt(8 * SOURCE_OHMS * 1e-3 * $pow(10.0, rf_dbm / 10));
      last_dbm = rf_dbm;
      last_hz = rf_hz;
    end
    drive = rf_on ? carrier_amps : 0;
    if ((rf_on || noise_on) && !has_rf)
      $fatal(1, "srx_model: a carrier or noise asked for, but the parameters have no LNA, detector, slicer or noise");
    trip = threshold + threshold_shift * threshold_sigma;

    // split the step where the DAC window opens or closes and where SCLK rises
    elapsed = 0;
    while (elapsed < STEP) begin
      boundary = STEP;
      event_at = t_dac_on - since_rise;
      if (!cal && high && event_at > elapsed && event_at < boundary) boundary = event_at;
      event_at = t_hold - since_fall;
      if (!cal && !high && event_at > elapsed && event_at < boundary) boundary = event_at;
      event_at = t_sclk - since_fall;
      if (!high && strobe_due && event_at < boundary) boundary = event_at > elapsed ? event_at : elapsed;

      if (boundary > elapsed) begin
        middle = (elapsed + boundary) / 2;
        current = tail_current(dac_current, high, since_rise + middle, since_fall + middle);
        advance(boundary - elapsed, current, drive, rf_hz);
        last_middle = since_rise + middle;
      end
      if (!high && strobe_due && since_fall + boundary >= t_sclk) begin
        decision = detector > trip;
        strobe_due = 0;
      end
      elapsed = boundary;
    end
    since_rise += STEP;
    since_fall += STEP;

    tank_v <= $sqrt(envelope_re * envelope_re + envelope_im * envelope_im);
    loud <= $sqrt(envelope_re * envelope_re + envelope_im * envelope_im) > LOUD_V;
    ed_v <= detector;
    dout <= decision;
    tail_now <= last_tail;
    frame_now <= last_frame;
    middle_now <= last_middle;
    clock_now <= since_rise;
  end

  // --------------------------------------------------------------------------------------------------
  // prescaler

  // Each edge is placed from the exact time of the last one, so rounding a delay to the time precision never
  // adds up over a count window. The first edge of a tuning run comes a seeded share of a half period in.
  longint unsigned phase_state;
  real fdiv_edge;

  function automatic real phase_share();
    phase_state ^= phase_state >> 12;
    phase_state ^= phase_state << 25;
    phase_state ^= phase_state >> 27;
    return real'((phase_state * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
  endfunction

  // FDIV starts a bank code's start time after the tank is set running, and stops at once when it is set below
  // its lowest running code, which the quench between srx_tune's trials makes true on the chip. A stop during
  // the wait for an edge restarts the start.
  function automatic bit running();
    return cal && tune && has_tune && tune_f[bank] > 0 && real'(code) >= tune_code[bank];
  endfunction

  real stopped_at = -1.0;
  real started_at;

  // an event time, held on purpose between stops
  // verilator lint_off LATCH
  always @(cal or tune or bank or code)
    if (!running()) stopped_at = $realtime / 1s;
  // verilator lint_on LATCH

  always begin
    if (cal && tune && !has_tune) $fatal(1, "srx_model: tuning mode asked for, but the parameters have no tune_f");
    if (!running()) begin
      fdiv = 0;
      @(cal or tune or bank or code);
    end else begin
      started_at = $realtime / 1s;
      fdiv_edge = started_at + tune_start[bank] + phase_share() * PRESCALE / 2 / tune_f[bank];
      while (running() && stopped_at < started_at) begin
        #(fdiv_edge * 1s - $realtime);
        if (running() && stopped_at < started_at) begin
          fdiv = ~fdiv;
          fdiv_edge += PRESCALE / 2 / tune_f[bank];
        end
      end
      fdiv = 0;
    end
  end
endmodule
