// Prober-facing top of the Ketfe test mode: serial register port and sequencer.
`timescale 1ns/1ps

module ketfe_test (
  input  logic       clk,        // 40 MHz bunch-crossing clock
  input  logic       rst_n,
  input  logic       spi_cs_n,
  input  logic       spi_sclk,
  input  logic       spi_mosi,
  output logic       spi_miso,
  input  logic       hit,        // discriminator output, asynchronous
  output logic [7:0] inj_code,
  output logic       strobe,
  output logic       test_en
);

  logic       start, count_ack, busy, count_valid;
  logic [7:0] code_start, code_stop, code_step, burst_len, strobe_period, strobe_low;
  logic [3:0] latency, window;
  logic [7:0] count, count_code;

  ketfe_spi port (
    .clk, .rst_n,
    .cs_n(spi_cs_n), .sclk(spi_sclk), .mosi(spi_mosi), .miso(spi_miso),
    .start, .count_ack,
    .code_start, .code_stop, .code_step, .burst_len, .strobe_period, .strobe_low,
    .latency, .window,
    .busy, .count_valid, .test_en, .count, .count_code, .inj_code
  );

  ketfe_seq sequencer (
    .clk, .rst_n, .start,
    .code_start, .code_stop, .code_step, .burst_len, .strobe_period, .strobe_low,
    .latency, .window,
    .hit, .count_ack,
    .inj_code, .strobe, .test_en, .count, .count_code, .count_valid, .busy
  );

endmodule
