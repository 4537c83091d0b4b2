// Tuning of the bank code near critical. For each bank code a binary search finds the lowest DAC code at which
// FDIV (the tank divided by 16) toggles, each trial starting from a quench at code 0, and FDIV is then counted
// over 64 QCLK periods two codes above it, so one count is f_QCLK / 4 of tank frequency, the unit of CH. The bank
// code's correction from that running frequency to its receive frequency (srx_tune_table) is added to the
// count, the code whose estimate lies nearest CH wins (the lower code on a tie), and a bank code whose tank runs
// at no code, or only within two codes of the top, is passed over. FDIV is counted in its own clock domain under a synchronised copy of the window,
// and the count is read once the window's end has come back through a synchroniser.
module srx_tune (
  input  logic        qclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] ch,
  input  logic        fdiv,
  output logic [3:0]  bank,
  output logic [4:0]  code,
  output logic        tune,
  output logic        busy,
  output logic        done,
  output logic        no_fdiv
);
  import srx_tune_table::correction;

  localparam int CODES_ABOVE = 2;
  localparam int QUENCH_PERIODS = 2;
  // A code just past critical grows from the tank's noise for a few us before the prescaler divides (4.15 us
  // at worst in the tune bench, ss_hot), and a code that needs longer counts as not running.
  localparam int START_PERIODS = 24;
  localparam int PROBE_PERIODS = 4;
  // the tank runs at about 2.4 GHz / 16 for 0.8 us in a probe, about 120 edges
  localparam int PROBE_EDGES = 16;
  localparam int WINDOW_PERIODS = 64;
  // the window's end reaches the fdiv domain and comes back in two QCLK edges
  localparam int DRAIN_PERIODS = 3;

  typedef enum logic [2:0] {IDLE, QUENCH, SETTLE, WINDOW, DRAIN} state_t;

  state_t      state;
  logic [6:0]  period;
  logic        armed;
  logic        window;
  logic        started;
  logic        counting_run;
  logic [2:0]  trial_bit;
  logic [4:0]  quiet_code;
  logic [4:0]  trial_code;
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
  logic       valid;
  logic       runs;
  logic       passed_over;
  logic       better;
  logic [5:0] lowest_code;
  logic [4:0] counted_code;

  assign valid = started && !counting;
  assign runs = valid && count >= 12'(PROBE_EDGES);
  assign better = counting_run && valid && distance < best_distance;
  assign trial_code = quiet_code | 5'(1 << trial_bit);
  // A bank code whose tank first runs within CODES_ABOVE of the top has no code left to count at, and its swing
  // there is too small for the prescaler, so it is passed over like one that never runs.
  assign passed_over = trial_bit == 3'd0 && lowest_code > 6'(31 - CODES_ABOVE);
  assign lowest_code = runs ? {1'b0, trial_code} : {1'b0, trial_code} + 6'd1;
  assign counted_code = 5'(lowest_code + 6'(CODES_ABOVE));

  always_ff @(posedge qclk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      period        <= 7'd0;
      armed         <= 1'b1;
      window        <= 1'b0;
      started       <= 1'b0;
      counting_run  <= 1'b0;
      trial_bit     <= 3'd4;
      quiet_code    <= 5'd0;
      bank          <= 4'd0;
      code          <= 5'd0;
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
            code          <= 5'd0;
            trial_bit     <= 3'd4;
            quiet_code    <= 5'd0;
            counting_run  <= 1'b0;
            best_bank     <= 4'd0;
            best_distance <= 16'hffff;
            period        <= 7'd0;
            state         <= QUENCH;
          end
        end

        // code 0 stops the tank before each trial
        QUENCH: begin
          if (period == 7'(QUENCH_PERIODS - 1)) begin
            period <= 7'd0;
            code   <= trial_code;
            state  <= SETTLE;
          end else begin
            period <= period + 7'd1;
          end
        end

        SETTLE: begin
          if (period == 7'(START_PERIODS - 1)) begin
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
          if (period == 7'(counting_run ? WINDOW_PERIODS - 1 : PROBE_PERIODS - 1)) begin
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

            if (!counting_run && !passed_over) begin
              // one step of the search for the highest code that does not run
              if (!runs)
                quiet_code <= trial_code;
              if (trial_bit != 3'd0) begin
                trial_bit <= trial_bit - 3'd1;
                code      <= 5'd0;
                state     <= QUENCH;
              end else begin
                counting_run <= 1'b1;
                code         <= counted_code;
                state        <= SETTLE;
              end
            end else begin
              if (better) begin
                best_bank     <= bank;
                best_distance <= distance;
              end

              code         <= 5'd0;
              counting_run <= 1'b0;
              trial_bit    <= 3'd4;
              quiet_code   <= 5'd0;

              if (bank == 4'd15) begin
                bank    <= better ? bank : best_bank;
                no_fdiv <= !better && best_distance == 16'hffff;
                tune    <= 1'b0;
                busy    <= 1'b0;
                done    <= 1'b1;
                state   <= IDLE;
              end else begin
                bank  <= bank + 4'd1;
                state <= QUENCH;
              end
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
