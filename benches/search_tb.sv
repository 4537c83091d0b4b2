// Start-up search against the model (search_tb, Verilator), and the reset test of the search and of the calibration
// top (search_reset_tb, Icarus)
`timescale 1ns / 1ps

module search_reset_tb;

  logic       qclk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       loud = 1'b0;
  logic       cal;
  logic [4:0] code;
  logic       kick;
  logic       busy;
  logic       done;
  logic       code0_loud;
  logic       top_quiet;

  srx_search search (.*);

  // the calibration top beside it, with FDIV running
  logic [11:0] ch = 12'd1936;
  logic        fdiv = 1'b0;
  logic        cal_cal;
  logic [4:0]  cal_d;
  logic [3:0]  cal_b;
  logic        cal_tune;
  logic        cal_kick;
  logic        cal_busy;
  logic        cal_done;
  logic        no_fdiv;
  logic        cal_code0_loud;
  logic        cal_top_quiet;

  srx_cal calibration (
    .qclk, .rst_n, .start, .ch, .fdiv, .dout(loud), .cal(cal_cal), .d(cal_d), .b(cal_b), .tune(cal_tune),
    .kick(cal_kick), .busy(cal_busy), .done(cal_done), .no_fdiv, .code0_loud(cal_code0_loud),
    .top_quiet(cal_top_quiet)
  );

  always #100 qclk = ~qclk;
  always #3 fdiv = ~fdiv;

  function automatic int unknown_bits(input logic [31:0] outputs, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  function automatic int search_unknowns();
    return unknown_bits({cal, code, kick, busy, done, code0_loud, top_quiet}, 11);
  endfunction

  function automatic int cal_unknowns();
    return unknown_bits({cal_cal, cal_d, cal_b, cal_tune, cal_kick, cal_busy, cal_done, no_fdiv, cal_code0_loud,
                         cal_top_quiet}, 19);
  endfunction

  int after_reset;
  int after_clocks;
  int cal_after_reset;
  int cal_after_clocks;

  initial begin
    // reset falls before the first edge of either clock, with every input at a defined level
    #1 rst_n = 1'b0;
    #40 after_reset = search_unknowns();
    cal_after_reset = cal_unknowns();
    $display("reset_unknowns_in_reset = %0d", after_reset);
    $display("cal_reset_unknowns_in_reset = %0d", cal_after_reset);

    #200 rst_n = 1'b1;
    repeat (4) @(posedge qclk);
    #1 after_clocks = search_unknowns();
    cal_after_clocks = cal_unknowns();
    $display("reset_unknowns_after_clocks = %0d", after_clocks);
    $display("cal_reset_unknowns_after_clocks = %0d", cal_after_clocks);

    $display("reset_unknowns = %0d", after_reset + after_clocks);
    $display("cal_reset_unknowns = %0d", cal_after_reset + cal_after_clocks);
    $finish;
  end

endmodule

module search_tb;

  localparam real STEP = 0.25e-9;
  localparam int TRIAL_PERIODS = 6;
  localparam int WAIT_PERIODS = 60;

  // model time step and quench clock, low half first
  logic clk = 1'b0;
  logic qclk = 1'b0;
  always #0.125 clk = ~clk;
  always #100 qclk = ~qclk;

  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       loud;
  logic       dout;
  real        tank_v;
  real        ed_v;

  logic       search_cal;
  logic [4:0] search_code;
  logic       search_kick;
  logic       busy;
  logic       done;
  logic       code0_loud;
  logic       top_quiet;

  // the reference sweep drives the model until the search takes over
  logic       by_search = 1'b0;
  logic       sweep_cal = 1'b0;
  logic [4:0] sweep_code = 5'd0;
  logic       sweep_kick = 1'b0;

  logic       model_cal;
  logic [4:0] model_code;
  logic       model_kick;
  assign model_cal = by_search ? search_cal : sweep_cal;
  assign model_code = by_search ? search_code : sweep_code;
  assign model_kick = by_search ? search_kick : sweep_kick;

  srx_search search (
    .qclk(qclk), .rst_n(rst_n), .start(start), .loud(loud),
    .cal(search_cal), .code(search_code), .kick(search_kick),
    .busy(busy), .done(done), .code0_loud(code0_loud), .top_quiet(top_quiet)
  );

  srx_model #(.STEP(STEP)) model (
    .clk(clk), .qclk(qclk), .cal(model_cal), .code(model_code), .kick(model_kick),
    .rf_on(1'b0), .rf_dbm(-100.0), .rf_hz(2.42e9), .noise_on(1'b0),
    .loud(loud), .dout(dout), .tank_v(tank_v), .ed_v(ed_v), .bank(4'd0), .tune(1'b0), .fdiv()
  );

  string case_name;
  int    expect_code;
  real   trip_mv;
  int    failures = 0;

  logic  verdict [32];
  real   tank_mv [32];

  function automatic string codes_text(input int codes [$]);
    string text = "";
    foreach (codes[i])
      text = {text, i ? " " : "", $sformatf("%0d", codes[i])};
    return text;
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("check %s: FAIL %s", case_name, what);
    end
  endtask

  // r0 sets the code in normal mode, r1 switches to CAL mode and kicks, r6 takes the verdict
  task automatic sweep();
    @(posedge qclk);
    sweep_cal = 1'b0;
    sweep_code = 5'd0;
    for (int code = 0; code < 32; code++) begin
      @(posedge qclk);
      sweep_cal = 1'b1;
      sweep_kick = 1'b1;
      @(posedge qclk);
      sweep_kick = 1'b0;
      repeat (TRIAL_PERIODS - 2) @(posedge qclk);
      verdict[code] = loud;
      tank_mv[code] = tank_v * 1e3;
      $display("reference %s: code %0d loud %0d tank_mv %.4f ed_mv %.4f", case_name, code, loud, tank_v * 1e3,
               ed_v * 1e3);
      sweep_cal = 1'b0;
      sweep_code = 5'(code + 1);
    end
  endtask

  initial begin
    int highest_quiet;
    int expected_code;
    int expected_trials [$];
    int trials [$];
    int trial_verdicts [$];
    int periods;
    int probe;
    bit monotonic;
    logic [4:0] found;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case");
    if (!$value$plusargs("expect=%d", expect_code))
      $fatal(1, "no +expect");
    if (!$value$plusargs("trip_mv=%f", trip_mv))
      $fatal(1, "no +trip_mv");

    // reset released between edges
    #150 rst_n = 1'b1;

    sweep();

    highest_quiet = -1;
    monotonic = 1'b1;
    for (int code = 0; code < 32; code++) begin
      if (!verdict[code])
        highest_quiet = code;
      if (code > 0 && verdict[code - 1] && !verdict[code])
        monotonic = 1'b0;
    end
    check(monotonic, "the reference verdicts are not monotonic in the code");
    if (expect_code >= -1)
      check(highest_quiet == expect_code, $sformatf("reference highest quiet code %0d, case made for %0d",
                                                     highest_quiet, expect_code));

    // F1: the found code sits above the slicer's trip and under 100 mV
    if (trip_mv > 0.0) begin
      check(highest_quiet >= 0, "no quiet code for the slicer-trip case");
      if (highest_quiet >= 0)
        check(tank_mv[highest_quiet] > trip_mv && tank_mv[highest_quiet] < 100.0,
              $sformatf("tank %.2f mV at code %0d is not between the trip %.2f mV and 100 mV",
                        tank_mv[highest_quiet], highest_quiet, trip_mv));
    end

    // the trials that a binary search over the reference verdicts makes
    expected_code = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      probe = expected_code | (1 << bit_index);
      expected_trials.push_back(probe);
      if (!verdict[probe])
        expected_code = probe;
    end
    if (expected_code == 0)
      expected_trials.push_back(0);

    // the search takes the model over and starts at the next edge
    #1;
    by_search = 1'b1;
    start = 1'b1;
    periods = 0;
    @(posedge qclk);
    #1;
    check(busy && !done, "the search did not start at the first edge with start high");
    while (!done && periods < WAIT_PERIODS) begin
      if (search_kick) begin
        check(search_cal, "kick outside CAL mode");
        trials.push_back(int'(search_code));
      end
      @(posedge qclk);
      periods++;
      if ((periods % TRIAL_PERIODS) == 0)
        trial_verdicts.push_back(int'(loud));
      #1;
    end
    start = 1'b0;

    check(done, $sformatf("no done within %0d periods", WAIT_PERIODS));
    check(!busy, "busy with done");
    check(!search_cal, "CAL mode left on at the end");
    check(periods == TRIAL_PERIODS * expected_trials.size(),
          $sformatf("%0d periods for %0d trials", periods, expected_trials.size()));
    check(trials == expected_trials,
          $sformatf("trial codes %s, expected %s", codes_text(trials), codes_text(expected_trials)));
    for (int i = 0; i < trials.size() && i < trial_verdicts.size(); i++)
      check(trial_verdicts[i] == int'(verdict[trials[i]]),
            $sformatf("code %0d was %0d in the search and %0d in the reference", trials[i], trial_verdicts[i],
                      verdict[trials[i]]));

    check(int'(search_code) == (highest_quiet < 0 ? 0 : highest_quiet),
          $sformatf("found %0d, highest quiet code %0d", search_code, highest_quiet));
    check(code0_loud == verdict[0], $sformatf("code0_loud %0d with code 0 loud %0d", code0_loud, verdict[0]));
    check(top_quiet == !verdict[31], $sformatf("top_quiet %0d with code 31 loud %0d", top_quiet, verdict[31]));

    // done and the code hold with start low
    found = search_code;
    repeat (3) @(posedge qclk);
    #1;
    check(done && !busy && search_code == found, "done or code did not hold");

    $display("case %s: found %0d highest_quiet %0d code0_loud %0d top_quiet %0d trials %0d failures %0d",
             case_name, search_code, highest_quiet, code0_loud, top_quiet, trials.size(), failures);
    $finish;
  end

endmodule
