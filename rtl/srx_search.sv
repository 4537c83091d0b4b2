// Start-up search of the DAC code: a binary search, one kicked trial per bit from bit 4 down, that
// returns the highest code whose tank is still quiet 1 us after a kick. A trial sets its code in
// normal mode at r0, so the low half that follows quenches the tank, then switches to CAL mode with a
// kick at r1 and takes the loud verdict at r6, clearing the trial's bit when the tank is loud. A result
// of 0 gets one more trial at code 0 to flag code0_loud, and a quiet trial at code 31 flags top_quiet.
module srx_search (
  input  logic       qclk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       loud,
  output logic       cal,
  output logic [4:0] code,
  output logic       kick,
  output logic       busy,
  output logic       done,
  output logic       code0_loud,
  output logic       top_quiet
);

  // r6 is the sixth edge after r0, so the verdict comes at period 5
  localparam logic [2:0] VERDICT = 3'd5;

  logic [2:0] bit_index;
  logic [2:0] period;
  logic       zero_trial;
  logic       armed;

  logic [4:0] trial_bit;
  logic [4:0] kept;

  assign trial_bit = 5'b00001 << bit_index;
  assign kept = loud ? (code & ~trial_bit) : code;

  always_ff @(posedge qclk or negedge rst_n) begin
    if (!rst_n) begin
      cal        <= 1'b0;
      code       <= 5'd0;
      kick       <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      code0_loud <= 1'b0;
      top_quiet  <= 1'b0;
      bit_index  <= 3'd0;
      period     <= 3'd0;
      zero_trial <= 1'b0;
      armed      <= 1'b1;
    end else begin
      kick <= 1'b0;

      // a start held high runs one search, and start must fall before the next
      if (!busy && !start)
        armed <= 1'b1;

      if (!busy) begin
        if (start && armed) begin
          armed      <= 1'b0;
          busy       <= 1'b1;
          done       <= 1'b0;
          code0_loud <= 1'b0;
          top_quiet  <= 1'b0;
          zero_trial <= 1'b0;
          bit_index  <= 3'd4;
          period     <= 3'd0;
          cal        <= 1'b0;
          code       <= 5'b10000;
        end
      end else if (period == 3'd0) begin
        cal    <= 1'b1;
        kick   <= 1'b1;
        period <= 3'd1;
      end else if (period != VERDICT) begin
        period <= period + 3'd1;
      end else begin
        period <= 3'd0;
        cal    <= 1'b0;

        if (zero_trial) begin
          code0_loud <= loud;
          busy       <= 1'b0;
          done       <= 1'b1;
        end else begin
          // only the bit 0 trial reaches code 31
          if (code == 5'd31 && !loud)
            top_quiet <= 1'b1;

          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            code      <= kept | (trial_bit >> 1);
          end else if (kept == 5'd0) begin
            zero_trial <= 1'b1;
            code       <= 5'd0;
          end else begin
            code <= kept;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
  end

endmodule
