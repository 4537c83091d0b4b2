// Calibration on power-up: srx_tune picks the bank code nearest the channel with the oscillator running just
// past critical, then srx_search finds the highest quiet DAC code at that bank code, and the pins are left at both
// found codes for receive. The slicer's DOUT is the search's verdict, read at the QCLK rising edge without a
// synchroniser because the slicer decides within 50 ns of the QCLK fall.
module srx_cal (
  input  logic        qclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] ch,
  input  logic        fdiv,
  input  logic        dout,
  output logic        cal,
  output logic [4:0]  d,
  output logic [3:0]  b,
  output logic        tune,
  output logic        kick,
  output logic        busy,
  output logic        done,
  output logic        no_fdiv,
  output logic        code0_loud,
  output logic        top_quiet
);
  typedef enum logic [2:0] {IDLE, TUNE_START, TUNING, SEARCH_START, SEARCHING} phase_t;

  phase_t     phase;
  logic       armed;
  logic       tune_start;
  logic       tune_busy;
  logic       search_start;
  logic       search_cal;
  logic [4:0] search_code;
  logic       search_busy;
  logic [4:0] tune_code;

  srx_tune tuning (
    .qclk, .rst_n, .start(tune_start), .ch, .fdiv, .bank(b), .code(tune_code), .tune, .busy(tune_busy), .done(), .no_fdiv
  );

  // kick is a stimulus for the testbench, because devices are silent in transient; the chip leaves it open
  srx_search search (
    .qclk, .rst_n, .start(search_start), .loud(dout), .cal(search_cal), .code(search_code), .kick,
    .busy(search_busy), .done(), .code0_loud, .top_quiet
  );

  // tune is a register, so the pins switch once between the two phases
  assign cal = tune | search_cal;
  assign d = tune ? tune_code : search_code;

  always_ff @(posedge qclk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      armed        <= 1'b1;
      tune_start   <= 1'b0;
      search_start <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      if (!busy && !start)
        armed <= 1'b1;

      case (phase)
        IDLE: begin
          if (start && armed) begin
            armed      <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
            tune_start <= 1'b1;
            phase      <= TUNE_START;
          end
        end

        TUNE_START: begin
          if (tune_busy) begin
            tune_start <= 1'b0;
            phase      <= TUNING;
          end
        end

        TUNING: begin
          if (!tune_busy) begin
            search_start <= 1'b1;
            phase        <= SEARCH_START;
          end
        end

        SEARCH_START: begin
          if (search_busy) begin
            search_start <= 1'b0;
            phase        <= SEARCHING;
          end
        end

        SEARCHING: begin
          if (!search_busy) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
