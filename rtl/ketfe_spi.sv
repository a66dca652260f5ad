// Serial register port through which the wafer prober sets up and reads the sequencer.
`timescale 1ns/1ps

module ketfe_spi (
  input  logic       clk,            // 40 MHz bunch-crossing clock
  input  logic       rst_n,
  input  logic       cs_n,           // asynchronous, sampled here
  input  logic       sclk,           // at most 2 MHz
  input  logic       mosi,
  output logic       miso,
  output logic       start,          // one-cycle pulse
  output logic       count_ack,      // one-cycle pulse
  output logic [7:0] code_start,
  output logic [7:0] code_stop,
  output logic [7:0] code_step,
  output logic [7:0] burst_len,
  output logic [7:0] strobe_period,
  output logic [7:0] strobe_low,
  output logic [3:0] latency,
  output logic [3:0] window,
  input  logic       busy,
  input  logic       count_valid,
  input  logic       test_en,
  input  logic [7:0] count,
  input  logic [7:0] count_code,
  input  logic [7:0] inj_code
);

  // REGISTER MAP
  localparam logic [6:0] ADDR_CONTROL       = 7'h00;
  localparam logic [6:0] ADDR_CODE_START    = 7'h01;
  localparam logic [6:0] ADDR_CODE_STOP     = 7'h02;
  localparam logic [6:0] ADDR_CODE_STEP     = 7'h03;
  localparam logic [6:0] ADDR_BURST_LEN     = 7'h04;
  localparam logic [6:0] ADDR_STROBE_PERIOD = 7'h05;
  localparam logic [6:0] ADDR_STROBE_LOW    = 7'h06;
  localparam logic [6:0] ADDR_LATENCY       = 7'h07;
  localparam logic [6:0] ADDR_WINDOW        = 7'h08;
  localparam logic [6:0] ADDR_STATUS        = 7'h09;
  localparam logic [6:0] ADDR_COUNT         = 7'h0a;
  localparam logic [6:0] ADDR_COUNT_CODE    = 7'h0b;
  localparam logic [6:0] ADDR_INJ_CODE      = 7'h0c;

  // SYNCHRONISERS
  // MOSI passes as many stages as SCLK, so a bit is taken as it stood at the
  // sampled SCLK edge.

  logic [1:0] cs_sync, sclk_sync, mosi_sync;
  logic       cs_last, sclk_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cs_sync   <= 2'b11;
      sclk_sync <= 2'b00;
      mosi_sync <= 2'b00;
      cs_last   <= 1'b1;
      sclk_last <= 1'b0;
    end else begin
      cs_sync   <= {cs_sync[0], cs_n};
      sclk_sync <= {sclk_sync[0], sclk};
      mosi_sync <= {mosi_sync[0], mosi};
      cs_last   <= cs_sync[1];
      sclk_last <= sclk_sync[1];
    end

  logic selected, deselect, sclk_rise, sclk_fall;
  assign selected  = ~cs_sync[1];
  assign deselect  = cs_sync[1] & ~cs_last;
  assign sclk_rise = sclk_sync[1] & ~sclk_last;
  assign sclk_fall = ~sclk_sync[1] & sclk_last;

  // FRAME
  // A frame is 16 bits, MSB first: read flag, 7-bit address, 8-bit data.
  // A write takes effect when CS_N rises after exactly 16 bits.

  logic [15:0] frame;
  logic [4:0]  bits;
  logic        command_done;   // the clock after the eighth rising edge
  logic [6:0]  read_address;
  logic [7:0]  read_data, out_shift;

  assign read_address = frame[6:0];

  always_comb
    case (read_address)
      ADDR_CODE_START:    read_data = code_start;
      ADDR_CODE_STOP:     read_data = code_stop;
      ADDR_CODE_STEP:     read_data = code_step;
      ADDR_BURST_LEN:     read_data = burst_len;
      ADDR_STROBE_PERIOD: read_data = strobe_period;
      ADDR_STROBE_LOW:    read_data = strobe_low;
      ADDR_LATENCY:       read_data = {4'd0, latency};
      ADDR_WINDOW:        read_data = {4'd0, window};
      ADDR_STATUS:        read_data = {5'd0, test_en, count_valid, busy};
      ADDR_COUNT:         read_data = count;
      ADDR_COUNT_CODE:    read_data = count_code;
      ADDR_INJ_CODE:      read_data = inj_code;
      default:            read_data = 8'd0;
    endcase

  // The read value is taken once, one clock after the command byte, and
  // MISO changes on the falling SCLK edges that follow.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      frame        <= 16'd0;
      bits         <= 5'd0;
      command_done <= 1'b0;
      out_shift    <= 8'd0;
      miso         <= 1'b0;
    end else if (!selected) begin
      bits         <= 5'd0;
      command_done <= 1'b0;
      miso         <= 1'b0;
    end else begin
      command_done <= sclk_rise && bits == 5'd7;

      if (sclk_rise) begin
        frame <= {frame[14:0], mosi_sync[1]};
        if (bits != 5'd31) bits <= bits + 5'd1;
      end

      if (command_done)
        out_shift <= frame[7] ? read_data : 8'd0;

      if (sclk_fall) begin
        if (bits >= 5'd8 && bits <= 5'd15) begin
          miso      <= out_shift[7];
          out_shift <= {out_shift[6:0], 1'b0};
        end else
          miso <= 1'b0;
      end
    end

  // REGISTERS
  // Configuration is held while a scan runs, because the sequencer reads it
  // throughout the scan.

  logic write;
  assign write = deselect && bits == 5'd16 && !frame[15];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start         <= 1'b0;
      count_ack     <= 1'b0;
      code_start    <= 8'd0;
      code_stop     <= 8'd255;
      code_step     <= 8'd1;
      burst_len     <= 8'd100;
      strobe_period <= 8'd56;
      strobe_low    <= 8'd44;
      latency       <= 4'd1;
      window        <= 4'd1;
    end else begin
      start     <= 1'b0;
      count_ack <= 1'b0;
      if (write) begin
        if (frame[14:8] == ADDR_CONTROL) begin
          start     <= frame[0];
          count_ack <= frame[1];
        end else if (!busy)
          case (frame[14:8])
            ADDR_CODE_START:    code_start    <= frame[7:0];
            ADDR_CODE_STOP:     code_stop     <= frame[7:0];
            ADDR_CODE_STEP:     code_step     <= frame[7:0];
            ADDR_BURST_LEN:     burst_len     <= frame[7:0];
            ADDR_STROBE_PERIOD: strobe_period <= frame[7:0];
            ADDR_STROBE_LOW:    strobe_low    <= frame[7:0];
            ADDR_LATENCY:       latency       <= frame[3:0];
            ADDR_WINDOW:        window        <= frame[3:0];
            default: ;
          endcase
      end
    end

endmodule
