// srx_cal around srx_model, one calibration a channel
`timescale 1ns / 1ps

module tune_tb;

  localparam real STEP = 1e-9;
  // tuning, search and the handshakes between them, with room to spare
  localparam int LIMIT_PERIODS = 4600;

  logic clk = 1'b0;
  logic qclk = 1'b0;
  always #0.5 clk = ~clk;
  always #100 qclk = ~qclk;

  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] ch = 12'd0;
  logic        fdiv;
  logic        dout;
  logic        loud;
  logic        cal;
  logic [4:0]  d;
  logic [3:0]  b;
  logic        tune;
  logic        kick;
  logic        busy;
  logic        done;
  logic        no_fdiv;
  logic        code0_loud;
  logic        top_quiet;
  real         tank_v;
  real         ed_v;

  srx_cal calibration (.*);

  // the model's loud verdict stands in for the slicer in CAL mode
  srx_model #(.STEP(STEP)) model (
    .clk, .qclk, .cal, .code(d), .kick, .bank(b), .tune, .rf_on(1'b0), .rf_dbm(-200.0), .rf_hz(2.42e9),
    .noise_on(1'b0), .loud, .dout(), .tank_v, .ed_v, .fdiv
  );

  assign dout = loud;

  // the DAC code of each bank code's count window, from the first channel
  int counted[16];
  initial foreach (counted[bank]) counted[bank] = -1;

  always @(posedge qclk)
    if (calibration.tuning.counting_run && calibration.tuning.window && counted[b] < 0)
      counted[b] = int'(d);

  initial begin
    int first, last, stride, periods;

    if (!$value$plusargs("first=%d", first) || !$value$plusargs("last=%d", last) ||
        !$value$plusargs("stride=%d", stride))
      $fatal(1, "tune_tb: give +first=, +last= and +stride= (channels in units of f_QCLK / 4)");
    if (first < 0 || last > 4095 || first > last || stride < 1)
      $fatal(1, "tune_tb: channels %0d to %0d by %0d are out of range", first, last, stride);

    repeat (2) @(negedge qclk);
    rst_n = 1'b1;

    for (int channel = first; channel <= last; channel += stride) begin
      @(negedge qclk);
      ch = 12'(channel);
      start = 1'b1;
      periods = 0;
      while (!(done && !busy && !start) && periods < LIMIT_PERIODS) begin
        @(negedge qclk);
        if (busy)
          start = 1'b0;
        periods++;
      end
      $display("bank_%0d = %0d", channel, b);
      $display("code_%0d = %0d", channel, d);
      $display("done_%0d = %0d", channel, done && !busy);
      $display("no_fdiv_%0d = %0d", channel, no_fdiv);
      $display("periods_%0d = %0d", channel, periods);
      if (channel == first)
        foreach (counted[bank])
          $display("counted_b%0d = %0d", bank, counted[bank]);
    end
    $finish;
  end

endmodule
