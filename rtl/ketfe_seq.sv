// Test-mode sequencer and hit counter of the Ketfe channel.
`timescale 1ns/1ps

module ketfe_seq (
  input  logic       clk,            // 40 MHz bunch-crossing clock
  input  logic       rst_n,
  input  logic       start,          // rising edge starts a scan
  input  logic [7:0] code_start,
  input  logic [7:0] code_stop,
  input  logic [7:0] code_step,
  input  logic [7:0] burst_len,      // strobes per code
  input  logic [7:0] strobe_period,  // cycles from one injection to the next
  input  logic [7:0] strobe_low,     // cycles STROBE is low before each injection, 0 acts as 1
  input  logic [3:0] latency,        // first counted crossing, 1 starts at the strobe edge
  input  logic [3:0] window,         // counted crossings, 1 is the timing mode
  input  logic       hit,            // discriminator output, asynchronous
  input  logic       count_ack,
  output logic [7:0] inj_code,
  output logic       strobe,         // high shorts R2, rising edge injects
  output logic       test_en,
  output logic [7:0] count,
  output logic [7:0] count_code,
  output logic       count_valid,
  output logic       busy
);

  // HIT CAPTURE
  // The latch is set by the leading edge of HIT, so a pulse shorter than a
  // clock period is still caught. It is cleared once the synchroniser has
  // passed it on, which leaves a blind time of two crossings after each hit.

  logic capture, sync1, sync2, sync3, clear;

  assign clear = sync2 | ~rst_n;

  always_ff @(posedge hit or posedge clear)
    if (clear) capture <= 1'b0;
    else       capture <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sync1, sync2, sync3} <= 3'b000;
    else        {sync1, sync2, sync3} <= {capture, sync1, sync2};

  // A hit seen here left the discriminator two crossings earlier.
  logic hit_event;
  assign hit_event = sync2 & ~sync3;

  // SEQUENCE

  typedef enum logic [2:0] {IDLE, LOW, HIGH, HOLD, NEXT} state_t;
  state_t state;

  logic       start_q;
  logic [7:0] phase;       // cycles in the current STROBE phase
  logic [7:0] strobes;     // strobes issued for this code
  logic [7:0] age;         // clock edges since the strobe edge
  logic       taken;       // one hit per strobe
  logic [7:0] low_len;
  logic [7:0] high_len;
  logic [8:0] high_span;
  logic [8:0] code_next;
  logic [4:0] window_end;
  logic       in_window;

  // STROBE falls one edge after HIGH ends, so HIGH lasts one cycle less than
  // STROBE stays high. The span is signed, because a period shorter than the
  // low time must fall back to the floor rather than wrap.
  assign low_len    = (strobe_low == 8'd0) ? 8'd1 : strobe_low;
  assign window_end = {1'b0, latency} + {1'b0, (window == 4'd0) ? 4'd1 : window};
  assign high_span  = {1'b0, strobe_period} - {1'b0, low_len} - 9'd1;
  assign high_len   = (!high_span[8] && high_span[7:0] > {3'b000, window_end} + 8'd1)
                    ? high_span[7:0] : {3'b000, window_end} + 8'd1;
  assign code_next  = {1'b0, inj_code} + {1'b0, code_step};
  assign in_window  = (age >= {4'd0, latency} + 8'd1) && (age <= {3'd0, window_end});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      start_q     <= 1'b0;
      phase       <= 8'd0;
      strobes     <= 8'd0;
      age         <= 8'd0;
      taken       <= 1'b0;
      inj_code    <= 8'd0;
      strobe      <= 1'b1;
      test_en     <= 1'b0;
      count       <= 8'd0;
      count_code  <= 8'd0;
      count_valid <= 1'b0;
      busy        <= 1'b0;
    end else begin
      start_q <= start;
      if (age != 8'hff) age <= age + 8'd1;

      case (state)
        IDLE: if (start && !start_q) begin
          // STROBE is high here, so code and enable may change
          inj_code <= code_start;
          test_en  <= 1'b1;
          busy     <= 1'b1;
          count    <= 8'd0;
          strobes  <= 8'd0;
          phase    <= 8'd0;
          state    <= LOW;
        end

        LOW: begin
          strobe <= 1'b0;
          phase  <= phase + 8'd1;
          if (phase >= low_len) begin
            strobe  <= 1'b1;
            age     <= 8'd0;
            taken   <= 1'b0;
            phase   <= 8'd0;
            strobes <= strobes + 8'd1;
            state   <= HIGH;
          end
        end

        HIGH: begin
          phase <= phase + 8'd1;
          if (hit_event && in_window && !taken) begin
            taken <= 1'b1;
            if (count != 8'hff) count <= count + 8'd1;
          end
          if (phase + 8'd1 >= high_len) begin
            phase <= 8'd0;
            if (strobes >= burst_len) begin
              count_code  <= inj_code;
              count_valid <= 1'b1;
              state       <= HOLD;
            end else
              state <= LOW;
          end
        end

        HOLD: if (count_ack) begin
          count_valid <= 1'b0;
          state       <= NEXT;
        end

        NEXT: if (!count_ack) begin
          count   <= 8'd0;
          strobes <= 8'd0;
          if (inj_code >= code_stop || code_step == 8'd0 || code_next > {1'b0, code_stop}) begin
            test_en <= 1'b0;
            busy    <= 1'b0;
            state   <= IDLE;
          end else begin
            inj_code <= code_next[7:0];
            state    <= LOW;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
