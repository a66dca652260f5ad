// Reset test of the Ketfe test mode: output bits left unknown by reset.
`timescale 1ns/1ps

module seqreset;

  logic clk = 1'b0;
  always #12.5 clk = ~clk;

  // PROBER AT POWER-UP
  // Chip select high, serial clock and data low, no hit; reset is unknown
  // until the prober drives it low.
  logic rst_n = 1'bx;
  logic cs_n  = 1'b1;
  logic sclk  = 1'b0;
  logic mosi  = 1'b0;
  logic hit   = 1'b0;

  // TOP
  logic       miso, strobe, test_en;
  logic [7:0] inj_code;

  ketfe_test top (
    .clk, .rst_n,
    .spi_cs_n(cs_n), .spi_sclk(sclk), .spi_mosi(mosi), .spi_miso(miso),
    .hit, .inj_code, .strobe, .test_en
  );

  // SEQUENCER ALONE
  // Inputs at the register port's reset values.
  logic       seq_strobe, seq_test_en, seq_count_valid, seq_busy;
  logic [7:0] seq_inj_code, seq_count, seq_count_code;

  ketfe_seq sequencer (
    .clk, .rst_n, .start(1'b0),
    .code_start(8'd0), .code_stop(8'd255), .code_step(8'd1), .burst_len(8'd100),
    .strobe_period(8'd56), .strobe_low(8'd44), .latency(4'd1), .window(4'd1),
    .hit, .count_ack(1'b0),
    .inj_code(seq_inj_code), .strobe(seq_strobe), .test_en(seq_test_en),
    .count(seq_count), .count_code(seq_count_code), .count_valid(seq_count_valid), .busy(seq_busy)
  );

  // OUTPUT BITS

  localparam integer TOP_BITS  = 11;
  localparam integer SEQ_BITS  = 28;
  localparam integer PORT_BITS = 59;

  logic [TOP_BITS-1:0]  top_outputs;
  logic [SEQ_BITS-1:0]  seq_outputs;
  logic [PORT_BITS-1:0] port_outputs;

  assign top_outputs  = {miso, inj_code, strobe, test_en};
  assign seq_outputs  = {seq_inj_code, seq_strobe, seq_test_en, seq_count, seq_count_code,
                         seq_count_valid, seq_busy};
  assign port_outputs = {top.port.miso, top.port.start, top.port.count_ack,
                         top.port.code_start, top.port.code_stop, top.port.code_step,
                         top.port.burst_len, top.port.strobe_period, top.port.strobe_low,
                         top.port.latency, top.port.window};

  logic [TOP_BITS-1:0]  top_unknown  = '0;
  logic [SEQ_BITS-1:0]  seq_unknown  = '0;
  logic [PORT_BITS-1:0] port_unknown = '0;

  function automatic logic [63:0] unknown_mask(input logic [63:0] value);
    integer i;
    for (i = 0; i < 64; i = i + 1)
      unknown_mask[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
  endfunction

  function automatic integer ones(input logic [63:0] mask);
    integer i;
    ones = 0;
    for (i = 0; i < 64; i = i + 1)
      if (mask[i] === 1'b1) ones = ones + 1;
  endfunction

  // A bit counts once, if it is unknown at any of the sampling points.
  task automatic sample();
    top_unknown  = top_unknown | unknown_mask({53'd0, top_outputs});
    seq_unknown  = seq_unknown | unknown_mask({36'd0, seq_outputs});
    port_unknown = port_unknown | unknown_mask({5'd0, port_outputs});
  endtask

  // RESET AND SAMPLING
  integer top_count, seq_count_bits, port_count;

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #5 sample();

    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #5 sample();
    repeat (20) @(posedge clk);
    #5 sample();

    top_count      = ones({53'd0, top_unknown});
    seq_count_bits = ones({36'd0, seq_unknown});
    port_count     = ones({5'd0, port_unknown});
    $display("ketfe_test outputs: %0d of %0d bits unknown (%b)", top_count, TOP_BITS, top_unknown);
    $display("ketfe_seq outputs:  %0d of %0d bits unknown (%b)", seq_count_bits, SEQ_BITS, seq_unknown);
    $display("ketfe_spi outputs:  %0d of %0d bits unknown (%b)", port_count, PORT_BITS, port_unknown);
    $display("unknown_outputs = %0d", top_count + seq_count_bits + port_count);
    $finish;
  end

endmodule
