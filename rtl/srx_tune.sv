// Tuning of the bank code. With the oscillator running at DAC code 28, FDIV (the tank divided by 16) is counted
// over 64 QCLK periods at each bank code in turn, after a few periods for the tank and the prescaler to settle,
// so one count is f_QCLK / 4 of tank frequency, the unit of CH. The bank code's correction from its running
// frequency to its receive frequency (srx_tune_table) is added to the count, and the code whose estimate lies
// nearest CH wins, the lower code on a tie, and a bank code whose tank does not run gives no count and is passed
// over. FDIV is counted in its own clock domain under a synchronised copy of the window, and the count is read
// once the window's end has come back through a synchroniser.
module srx_tune (
  input  logic        qclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] ch,
  input  logic        fdiv,
  output logic [3:0]  bank,
  output logic        tune,
  output logic        busy,
  output logic        done,
  output logic        no_fdiv
);
  import srx_tune_table::correction;

  localparam int SETTLE_PERIODS = 4;
  localparam int WINDOW_PERIODS = 64;
  // the window's end reaches the fdiv domain and comes back in two QCLK edges
  localparam int DRAIN_PERIODS = 3;

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, DRAIN} state_t;

  state_t      state;
  logic [6:0]  period;
  logic        armed;
  logic        window;
  logic        started;
  logic [3:0]  best_bank;
  logic [15:0] best_distance;

  // fdiv domain
  logic [1:0]  window_sync;
  logic        window_last;
  logic [11:0] count;

  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      window_sync <= 2'b00;
      window_last <= 1'b0;
      count       <= 12'd0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];
      if (window_sync[1] && !window_last)
        count <= 12'd1;
      else if (window_sync[1] && count != 12'hfff)
        count <= count + 12'd1;
    end
  end

  // acknowledge back in the qclk domain
  logic [1:0] counting_sync;
  logic       counting;

  always_ff @(posedge qclk or negedge rst_n) begin
    if (!rst_n)
      counting_sync <= 2'b00;
    else
      counting_sync <= {counting_sync[0], window_sync[1]};
  end

  assign counting = counting_sync[1];

  // distance of this bank code's estimate from the channel, in quarter counts
  logic signed [15:0] estimate;
  logic signed [15:0] offset;
  logic [15:0]        distance;

  assign estimate = $signed({2'b00, count, 2'b00}) + 16'(correction(bank));
  assign offset = estimate - $signed({2'b00, ch, 2'b00});
  assign distance = offset < 0 ? 16'(-offset) : 16'(offset);

  // a count that never started or never stopped is no count
  logic valid;
  logic better;

  assign valid = started && !counting;
  assign better = valid && distance < best_distance;

  always_ff @(posedge qclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      period        <= 7'd0;
      armed         <= 1'b1;
      window        <= 1'b0;
      started       <= 1'b0;
      bank          <= 4'd0;
      tune          <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      no_fdiv       <= 1'b0;
      best_bank     <= 4'd0;
      best_distance <= 16'hffff;
    end else begin
      // a start held high runs one tuning, and start must fall before the next
      if (!busy && !start)
        armed <= 1'b1;

      case (state)
        IDLE: begin
          if (start && armed) begin
            armed         <= 1'b0;
            busy          <= 1'b1;
            done          <= 1'b0;
            no_fdiv       <= 1'b0;
            tune          <= 1'b1;
            bank          <= 4'd0;
            best_bank     <= 4'd0;
            best_distance <= 16'hffff;
            period        <= 7'd0;
            state         <= SETTLE;
          end
        end

        SETTLE: begin
          if (period == 7'(SETTLE_PERIODS - 1)) begin
            period  <= 7'd0;
            window  <= 1'b1;
            started <= 1'b0;
            state   <= WINDOW;
          end else begin
            period <= period + 7'd1;
          end
        end

        WINDOW: begin
          if (counting)
            started <= 1'b1;
          if (period == 7'(WINDOW_PERIODS - 1)) begin
            period <= 7'd0;
            window <= 1'b0;
            state  <= DRAIN;
          end else begin
            period <= period + 7'd1;
          end
        end

        DRAIN: begin
          if (period == 7'(DRAIN_PERIODS - 1)) begin
            period <= 7'd0;

            if (better) begin
              best_bank     <= bank;
              best_distance <= distance;
            end

            if (bank == 4'd15) begin
              bank    <= better ? bank : best_bank;
              no_fdiv <= !better && best_distance == 16'hffff;
              tune  <= 1'b0;
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              bank  <= bank + 4'd1;
              state <= SETTLE;
            end
          end else begin
            period <= period + 7'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
