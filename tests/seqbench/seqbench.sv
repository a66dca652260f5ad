// Self-checking bench of the Ketfe test mode around a behavioural channel.
`timescale 1ns/1ps

module seqbench;

  localparam real    CLOCK_NS       = 25.0;
  localparam real    CLOCK_PHASE_NS = 12.5;    // first rising clock edge
  localparam real    SCLK_HALF_NS   = 243.7;   // about 2 MHz, off the clock grid
  localparam integer MAX_CYCLES     = 3000000;
  localparam integer MAX_POLLS      = 20000;
  localparam integer MAX_STROBES    = 200000;
  localparam integer MAX_EVENTS     = 200000;
  localparam integer MAX_BURSTS     = 4096;

  // REGISTER MAP
  localparam logic [6:0] CONTROL       = 7'h00;
  localparam logic [6:0] CODE_START    = 7'h01;
  localparam logic [6:0] CODE_STOP     = 7'h02;
  localparam logic [6:0] CODE_STEP     = 7'h03;
  localparam logic [6:0] BURST_LEN     = 7'h04;
  localparam logic [6:0] STROBE_PERIOD = 7'h05;
  localparam logic [6:0] STROBE_LOW    = 7'h06;
  localparam logic [6:0] LATENCY       = 7'h07;
  localparam logic [6:0] WINDOW        = 7'h08;
  localparam logic [6:0] STATUS        = 7'h09;
  localparam logic [6:0] COUNT         = 7'h0a;
  localparam logic [6:0] COUNT_CODE    = 7'h0b;
  localparam logic [6:0] INJ_CODE      = 7'h0c;

  // DUT AND CHANNEL

  logic       clk = 1'b0;
  logic       rst_n, cs_n, sclk, mosi;
  logic       miso, hit, strobe, test_en;
  logic [7:0] inj_code;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  ketfe_test dut (
    .clk, .rst_n,
    .spi_cs_n(cs_n), .spi_sclk(sclk), .spi_mosi(mosi), .spi_miso(miso),
    .hit, .inj_code, .strobe, .test_en
  );

  ketfe_channel #(.CLOCK_NS(CLOCK_NS), .CLOCK_PHASE_NS(CLOCK_PHASE_NS)) channel (
    .strobe, .test_en, .inj_code, .hit
  );

  // FAILURES

  integer failures = 0;

  task automatic fail(input string reason);
    failures = failures + 1;
    $display("FAIL at %0.3f ns: %s", $realtime, reason);
  endtask

  task automatic expect_value(input string what, input integer got, input integer want);
    if (got !== want) fail($sformatf("%s is %0d, expected %0d", what, got, want));
  endtask

  initial begin : watchdog
    repeat (MAX_CYCLES) @(posedge clk);
    fail($sformatf("time-out after %0d clock cycles", MAX_CYCLES));
    $display("failures = %0d", failures);
    $fatal(1, "bench did not finish");
  end

  // CLOCK EDGES
  // Edge n of the 40 MHz clock is at CLOCK_PHASE_NS + n CLOCK_NS.

  function automatic integer edge_at(input real at_ns);
    edge_at = $rtoi($floor((at_ns - CLOCK_PHASE_NS) / CLOCK_NS + 0.5));
  endfunction

  function automatic integer edge_after(input real at_ns);
    edge_after = $rtoi($floor((at_ns - CLOCK_PHASE_NS) / CLOCK_NS)) + 1;
  endfunction

  function automatic real edge_time(input integer index);
    edge_time = CLOCK_PHASE_NS + index * CLOCK_NS;
  endfunction

  function automatic logic on_edge(input real at_ns);
    on_edge = (at_ns - edge_time(edge_at(at_ns)) < 0.0005) && (edge_time(edge_at(at_ns)) - at_ns < 0.0005);
  endfunction

  // PROGRAMMED SCAN
  // Read back through the port before each start.

  integer cfg_start, cfg_stop, cfg_step, cfg_burst, cfg_period, cfg_low, cfg_latency, cfg_window;
  integer codes [0:255];
  integer code_total;
  integer code_index;
  logic   scan_active = 1'b0;

  function automatic integer burst_effective();
    burst_effective = (cfg_burst == 0) ? 1 : cfg_burst;
  endfunction

  function automatic integer window_effective();
    window_effective = (cfg_window == 0) ? 1 : cfg_window;
  endfunction

  function automatic integer low_effective();
    low_effective = (cfg_low == 0) ? 1 : cfg_low;
  endfunction

  // STROBE high long enough for the whole window and the sequencer's exit
  function automatic integer period_expected();
    integer floor_cycles;
    floor_cycles = low_effective() + cfg_latency + window_effective() + 2;
    period_expected = (cfg_period > floor_cycles) ? cfg_period : floor_cycles;
  endfunction

  task automatic plan_codes();
    integer code;
    code_total = 0;
    code = cfg_start;
    forever begin
      codes[code_total] = code;
      code_total = code_total + 1;
      if (code >= cfg_stop || cfg_step == 0 || code + cfg_step > cfg_stop) break;
      code = code + cfg_step;
    end
  endtask

  // RESET INTERVALS
  // The capture latch is held clear during reset, so a HIT edge then is lost.

  real    reset_from [0:63];
  real    reset_to [0:63];
  integer resets = 0;

  function automatic logic in_reset(input real at_ns);
    integer i;
    in_reset = 1'b0;
    for (i = 0; i < resets; i = i + 1)
      if (at_ns >= reset_from[i] && at_ns <= reset_to[i]) in_reset = 1'b1;
  endfunction

  // HIT EVENTS
  // One accepted HIT edge reaches the sequencer two clock edges after the
  // edge that first samples it. Edges up to the third sampling edge are merged
  // into it or lost while the latch is cleared.

  integer event_edge [0:MAX_EVENTS-1];
  integer event_pulse [0:MAX_EVENTS-1];
  integer events = 0;
  integer consumed = 0;
  real    blind_until = -1.0;

  task automatic consume_pulses();
    real    rise;
    integer first;
    while (consumed < channel.pulses) begin
      rise = channel.rise_ns[consumed];
      if (on_edge(rise))
        fail($sformatf("HIT pulse %0d rises on a clock edge, prediction undefined", consumed));
      if (!in_reset(rise) && rise > blind_until) begin
        first = edge_after(rise);
        event_edge[events] = first + 2;
        event_pulse[events] = consumed;
        events = events + 1;
        blind_until = edge_time(first + 3);
      end
      consumed = consumed + 1;
    end
  endtask

  always @(posedge clk) consume_pulses();

  always @(negedge rst_n) begin
    consume_pulses();
    reset_from[resets] = $realtime;
    reset_to[resets] = 1.0e30;
    resets = resets + 1;
    blind_until = -1.0;
  end

  always @(posedge rst_n) if (resets > 0) reset_to[resets - 1] = $realtime;

  // STROBE RECORD

  integer strobe_edge [0:MAX_STROBES-1];
  integer strobes = 0;
  integer burst_first = 0;
  integer last_fall_edge = 0;

  always @(posedge strobe) if (rst_n === 1'b1) begin : strobe_rise
    integer at;
    at = edge_at($realtime);
    if (!on_edge($realtime)) fail("STROBE rose off a clock edge");
    if (!scan_active)
      fail("STROBE pulse with no scan running");
    else if (code_index >= code_total)
      fail("STROBE pulse after the last code of the scan");
    else begin
      expect_value($sformatf("INJ_CODE at strobe %0d of code %0d", strobes - burst_first, codes[code_index]),
                   inj_code, codes[code_index]);
      if (test_en !== 1'b1) fail("TEST_EN low at an injection");
      expect_value("STROBE low time in cycles", at - last_fall_edge, low_effective());
      if (strobes > burst_first)
        expect_value("STROBE period in cycles", at - strobe_edge[strobes - 1], period_expected());
      if (strobes - burst_first >= burst_effective())
        fail($sformatf("more than %0d strobes at code %0d", burst_effective(), codes[code_index]));
    end
    if (strobes < MAX_STROBES) begin
      strobe_edge[strobes] = at;
      strobes = strobes + 1;
    end
  end

  always @(negedge strobe) if (rst_n === 1'b1) begin
    if (!on_edge($realtime)) fail("STROBE fell off a clock edge");
    last_fall_edge = edge_at($realtime);
  end

  // INJECTOR SAFETY
  // The code and TEST_EN may change only where STROBE is high on both sides
  // of the clock edge.

  logic [7:0] code_before;
  logic       enable_before, strobe_before, reset_before;

  always @(posedge clk) begin
    code_before   = inj_code;
    enable_before = test_en;
    strobe_before = strobe;
    reset_before  = rst_n;
    #1;
    if (rst_n === 1'b1 && reset_before === 1'b1 && (inj_code !== code_before || test_en !== enable_before)
        && !(strobe_before === 1'b1 && strobe === 1'b1))
      fail($sformatf("INJ_CODE %0d to %0d or TEST_EN %b to %b changed around a low STROBE",
                     code_before, inj_code, enable_before, test_en));
  end

  // SCOREBOARD
  // Each burst is predicted when the sequencer raises count_valid. A strobe
  // counts when an accepted HIT event lies in its window.

  integer predicted_count [0:MAX_BURSTS-1];
  integer predicted_code [0:MAX_BURSTS-1];
  integer predictions = 0;
  integer predictions_read = 0;
  integer short_hits_counted = 0;      // shorter than a clock period
  integer unsampled_hits_counted = 0;  // no clock edge while HIT was high

  function automatic integer counting_event(input integer strobe_at);
    integer i, low, high;
    counting_event = -1;
    low  = strobe_at + cfg_latency + 2;
    high = strobe_at + cfg_latency + window_effective() + 1;
    for (i = events - 1; i >= 0 && counting_event < 0; i = i - 1) begin
      if (event_edge[i] < low) break;
      if (event_edge[i] <= high) counting_event = i;
    end
  endfunction

  always @(posedge dut.sequencer.count_valid) if (rst_n === 1'b1) begin : burst_end
    integer s, found, count, pulse;
    real    width;
    consume_pulses();
    count = 0;
    expect_value("strobes in the burst", strobes - burst_first, burst_effective());
    for (s = burst_first; s < strobes; s = s + 1) begin
      found = counting_event(strobe_edge[s]);
      if (found >= 0) begin
        count = count + 1;
        pulse = event_pulse[found];
        width = channel.fall_ns[pulse] - channel.rise_ns[pulse];
        if (channel.fall_ns[pulse] >= 0.0 && width < CLOCK_NS) short_hits_counted = short_hits_counted + 1;
        if (channel.fall_ns[pulse] >= 0.0 && edge_time(edge_after(channel.rise_ns[pulse])) > channel.fall_ns[pulse])
          unsampled_hits_counted = unsampled_hits_counted + 1;
      end
    end
    if (!scan_active || code_index >= code_total)
      fail("count_valid with no code left in the scan");
    else if (predictions < MAX_BURSTS) begin
      predicted_count[predictions] = count;
      predicted_code[predictions] = codes[code_index];
      predictions = predictions + 1;
    end
    burst_first = strobes;
    code_index = code_index + 1;
  end

  // HANDSHAKE
  // count_valid falls on the clock edge after an acknowledge, and never
  // without one.

  logic ack_before = 1'b0, valid_before = 1'b0;

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (ack_before && valid_before && dut.count_valid !== 1'b0)
        fail("count_valid still set a clock after the acknowledge");
      if (valid_before && dut.count_valid === 1'b0 && !ack_before)
        fail("count_valid fell with no acknowledge");
    end
    ack_before   = dut.count_ack;
    valid_before = dut.count_valid;
  end

  // SERIAL PORT
  // Mode 0: MOSI changes while SCLK is low, both sides sample on the rising
  // edge. MSB first: read flag, address, data.

  task automatic spi_bits(input integer length, input logic [31:0] pattern, output logic [7:0] data_out);
    integer i;
    data_out = 8'h00;
    cs_n = 1'b0;
    #(SCLK_HALF_NS);
    for (i = length - 1; i >= 0; i = i - 1) begin
      mosi = pattern[i];
      #(SCLK_HALF_NS);
      if (i < 8) data_out[i] = miso;
      sclk = 1'b1;
      #(SCLK_HALF_NS);
      sclk = 1'b0;
    end
    mosi = 1'b0;
    #(SCLK_HALF_NS);
    cs_n = 1'b1;
    #(2.0 * SCLK_HALF_NS);
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    spi_bits(16, {16'd0, 1'b0, address, data}, ignored);
  endtask

  task automatic spi_read(input logic [6:0] address, output logic [7:0] data);
    spi_bits(16, {16'd0, 1'b1, address, 8'h00}, data);
  endtask

  task automatic check_register(input string name, input logic [6:0] address, input integer want);
    logic [7:0] data;
    spi_read(address, data);
    expect_value($sformatf("%s read back", name), data, want);
  endtask

  task automatic configure(input integer start_code, input integer stop_code, input integer step,
                           input integer burst, input integer period, input integer low,
                           input integer latency_cycles, input integer window_cycles);
    spi_write(CODE_START, start_code);
    spi_write(CODE_STOP, stop_code);
    spi_write(CODE_STEP, step);
    spi_write(BURST_LEN, burst);
    spi_write(STROBE_PERIOD, period);
    spi_write(STROBE_LOW, low);
    spi_write(LATENCY, latency_cycles);
    spi_write(WINDOW, window_cycles);
  endtask

  task automatic read_configuration();
    logic [7:0] data;
    spi_read(CODE_START, data);    cfg_start = data;
    spi_read(CODE_STOP, data);     cfg_stop = data;
    spi_read(CODE_STEP, data);     cfg_step = data;
    spi_read(BURST_LEN, data);     cfg_burst = data;
    spi_read(STROBE_PERIOD, data); cfg_period = data;
    spi_read(STROBE_LOW, data);    cfg_low = data;
    spi_read(LATENCY, data);       cfg_latency = data;
    spi_read(WINDOW, data);        cfg_window = data;
  endtask

  // SCAN THROUGH THE PORT
  // expect_each >= 0 also holds every count to that value, from the case's
  // own reasoning rather than the scoreboard.

  integer     ack_wait_cycles = 0;
  logic       poke_during_scan = 1'b0;

  task automatic run_scan(input string name, input integer expect_each);
    logic [7:0] status, count, count_code, data;
    integer polls, bursts, strobes_before;
    logic   poked;

    read_configuration();
    plan_codes();
    code_index = 0;
    burst_first = strobes;
    last_fall_edge = -1000;
    scan_active = 1'b1;
    bursts = 0;
    poked = 1'b0;
    $display("scan %s: codes %0d to %0d step %0d, burst %0d, period %0d, low %0d, latency %0d, window %0d",
             name, cfg_start, cfg_stop, cfg_step, cfg_burst, cfg_period, cfg_low, cfg_latency, cfg_window);

    spi_write(CONTROL, 8'h01);
    polls = 0;
    forever begin
      spi_read(STATUS, status);
      polls = polls + 1;
      if (polls > MAX_POLLS) begin
        fail($sformatf("scan %s: no end after %0d status reads", name, MAX_POLLS));
        break;
      end

      // A stray acknowledge, a second start and a configuration write in
      // the middle of a burst must all be ignored.
      if (poke_during_scan && !poked && status[0] && !status[1]) begin
        poked = 1'b1;
        spi_write(CONTROL, 8'h02);
        spi_write(CONTROL, 8'h01);
        spi_write(CODE_STOP, 8'd3);
        spi_write(BURST_LEN, 8'd77);
        check_register("CODE_STOP written during a scan", CODE_STOP, cfg_stop);
        check_register("BURST_LEN written during a scan", BURST_LEN, cfg_burst);
      end

      if (status[1]) begin
        spi_read(COUNT, count);
        spi_read(COUNT_CODE, count_code);
        if (predictions_read >= predictions)
          fail($sformatf("scan %s: count_valid with no burst predicted", name));
        else begin
          expect_value($sformatf("scan %s: count of code %0d", name, predicted_code[predictions_read]),
                       count, predicted_count[predictions_read]);
          expect_value($sformatf("scan %s: COUNT_CODE", name), count_code, predicted_code[predictions_read]);
          if (expect_each >= 0)
            expect_value($sformatf("scan %s: predicted count of code %0d", name, predicted_code[predictions_read]),
                         predicted_count[predictions_read], expect_each);
          predictions_read = predictions_read + 1;
        end

        // Held count: nothing may move until the acknowledge.
        if (ack_wait_cycles > 0) begin
          strobes_before = strobes;
          repeat (ack_wait_cycles) begin
            @(posedge clk);
            if (strobe !== 1'b1) fail("STROBE low while the count waits for its acknowledge");
          end
          expect_value("strobes while the count was held", strobes - strobes_before, 0);
          spi_read(STATUS, data);
          expect_value("count_valid after a long wait", data[1], 1);
          check_register("COUNT after a long wait", COUNT, count);
          check_register("COUNT_CODE after a long wait", COUNT_CODE, count_code);
        end

        spi_write(CONTROL, 8'h02);
        bursts = bursts + 1;
      end else if (!status[0])
        break;
    end

    expect_value($sformatf("scan %s: bursts read", name), bursts, code_total);
    expect_value($sformatf("scan %s: codes finished", name), code_index, code_total);
    spi_read(STATUS, status);
    expect_value($sformatf("scan %s: STATUS at the end", name), status, 0);
    if (test_en !== 1'b0) fail($sformatf("scan %s: TEST_EN still high at the end", name));
    if (strobe !== 1'b1) fail($sformatf("scan %s: STROBE low at the end", name));
    scan_active = 1'b0;
  endtask

  // CASES

  localparam integer CODE_8FC = 223;

  task automatic reset_pulse(input integer cycles);
    #(0.37 * CLOCK_NS);
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    #(0.41 * CLOCK_NS);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  task automatic check_reset_values(input string when);
    check_register({when, ": CONTROL"}, CONTROL, 0);
    check_register({when, ": CODE_START"}, CODE_START, 0);
    check_register({when, ": CODE_STOP"}, CODE_STOP, 255);
    check_register({when, ": CODE_STEP"}, CODE_STEP, 1);
    check_register({when, ": BURST_LEN"}, BURST_LEN, 100);
    check_register({when, ": STROBE_PERIOD"}, STROBE_PERIOD, 56);
    check_register({when, ": STROBE_LOW"}, STROBE_LOW, 44);
    check_register({when, ": LATENCY"}, LATENCY, 1);
    check_register({when, ": WINDOW"}, WINDOW, 1);
    check_register({when, ": STATUS"}, STATUS, 0);
    check_register({when, ": COUNT"}, COUNT, 0);
    check_register({when, ": COUNT_CODE"}, COUNT_CODE, 0);
    check_register({when, ": INJ_CODE"}, INJ_CODE, 0);
    check_register({when, ": unused address"}, 7'h7f, 0);
  endtask

  task automatic port_cases();
    logic [7:0] data;
    check_reset_values("after reset");

    configure(8'ha5, 8'h5a, 8'h3c, 8'hc3, 8'h81, 8'h7e, 8'hf9, 8'hf6);
    check_register("CODE_START", CODE_START, 8'ha5);
    check_register("CODE_STOP", CODE_STOP, 8'h5a);
    check_register("CODE_STEP", CODE_STEP, 8'h3c);
    check_register("BURST_LEN", BURST_LEN, 8'hc3);
    check_register("STROBE_PERIOD", STROBE_PERIOD, 8'h81);
    check_register("STROBE_LOW", STROBE_LOW, 8'h7e);
    check_register("LATENCY", LATENCY, 8'h09);
    check_register("WINDOW", WINDOW, 8'h06);

    // frames of the wrong length and writes to read-only registers are dropped
    spi_bits(15, {17'd0, 7'h01, 8'h11}, data);
    check_register("CODE_START after a 15-bit frame", CODE_START, 8'ha5);
    spi_bits(17, {15'd0, 1'b0, 7'h01, 8'h22, 1'b1}, data);
    check_register("CODE_START after a 17-bit frame", CODE_START, 8'ha5);
    spi_write(COUNT, 8'h33);
    spi_write(STATUS, 8'hff);
    check_register("COUNT after a write", COUNT, 0);
    check_register("STATUS after a write", STATUS, 0);
    if (strobe !== 1'b1 || test_en !== 1'b0) fail("a port write moved STROBE or TEST_EN");
  endtask

  // Line delay that puts an 8 fC hit at the given time after the STROBE edge.
  task automatic place_8fc_hit(input real at_ns);
    channel.line_delay_ns = 0.0;
    channel.line_delay_ns = at_ns - channel.rise_delay_ns(CODE_8FC * channel.INJ_FC_CODE);
  endtask

  task automatic window_edge_cases();
    // LATENCY 2 and WINDOW 2 count hits from 25 to 75 ns after the edge.
    configure(CODE_8FC, CODE_8FC, 1, 12, 40, 8, 2, 2);
    place_8fc_hit(24.5);
    run_scan("8 fC hit 0.5 ns before the window opens", 0);
    place_8fc_hit(25.5);
    run_scan("8 fC hit 0.5 ns after the window opens", 12);
    place_8fc_hit(74.5);
    run_scan("8 fC hit 0.5 ns before the window closes", 12);
    place_8fc_hit(75.5);
    run_scan("8 fC hit 0.5 ns after the window closes", 0);

    // timing mode, one crossing
    configure(CODE_8FC, CODE_8FC, 1, 12, 40, 8, 3, 1);
    place_8fc_hit(50.3);
    run_scan("timing mode, hit 0.3 ns into the crossing", 12);
    place_8fc_hit(75.2);
    run_scan("timing mode, hit 0.2 ns after the crossing", 0);
    channel.line_delay_ns = 0.0;
  endtask

  task automatic latency_cases();
    integer latency_cycles;
    // 2.15 fC hits moved to 10 ns into crossing LATENCY
    for (latency_cycles = 1; latency_cycles <= 15; latency_cycles = latency_cycles + 1)
      if (latency_cycles <= 3 || latency_cycles == 7 || latency_cycles == 15) begin
        configure(60, 60, 1, 10, 60, 6, latency_cycles, 1);
        channel.line_delay_ns = 0.0;
        channel.line_delay_ns = (latency_cycles - 1) * CLOCK_NS + 10.0 - channel.rise_delay_ns(60 * channel.INJ_FC_CODE);
        run_scan($sformatf("latency %0d", latency_cycles), 10);
      end
    channel.line_delay_ns = 0.0;

    // latency 0 counts from the crossing before the edge, so hits in
    // crossing 1 need a window of 2
    configure(60, 60, 1, 10, 30, 6, 0, 1);
    run_scan("latency 0, window 1", 0);
    configure(60, 60, 1, 10, 30, 6, 0, 2);
    run_scan("latency 0, window 2", 10);
  endtask

  task automatic mid_scan_reset();
    integer target;
    configure(30, 60, 2, 40, 20, 6, 1, 2);
    read_configuration();
    plan_codes();
    code_index = 0;
    burst_first = strobes;
    last_fall_edge = -1000;
    scan_active = 1'b1;
    spi_write(CONTROL, 8'h01);
    target = strobes + 7;
    while (strobes < target) @(posedge clk);
    @(negedge strobe);
    repeat (2) @(posedge clk);
    if (strobe !== 1'b0) fail("mid-scan reset case: STROBE not low where expected");
    #(0.37 * CLOCK_NS);
    rst_n = 1'b0;
    #1;
    if (strobe !== 1'b1) fail("STROBE not high at once in reset");
    if (test_en !== 1'b0) fail("TEST_EN not low at once in reset");
    if (inj_code !== 8'd0) fail("INJ_CODE not 0 at once in reset");
    if (miso !== 1'b0) fail("MISO not low in reset");
    repeat (5) @(posedge clk);
    #(0.41 * CLOCK_NS);
    rst_n = 1'b1;
    scan_active = 1'b0;
    repeat (4) @(posedge clk);
    check_reset_values("after a reset in a scan");
    if (strobe !== 1'b1 || test_en !== 1'b0) fail("sequencer moved after the reset");
    configure(26, 34, 4, 15, 24, 8, 1, 2);
    run_scan("after a reset in a scan", -1);
  endtask

  initial begin : cases
    rst_n = 1'bx;
    cs_n = 1'b1;
    sclk = 1'b0;
    mosi = 1'b0;
    channel.threshold_fc = 1.0;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(0.41 * CLOCK_NS);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    port_cases();
    reset_pulse(3);

    // s-curve across the 1 fC threshold, short hits near it
    configure(20, 40, 1, 20, 16, 8, 1, 2);
    run_scan("s-curve, window 2", -1);
    configure(24, 44, 2, 20, 16, 8, 1, 1);
    run_scan("s-curve, timing mode", -1);
    configure(26, 36, 1, 20, 24, 8, 1, 4);
    channel.line_delay_ns = 30.0;
    run_scan("s-curve, window 4, hits 30 ns late", -1);
    channel.line_delay_ns = 0.0;
    configure(28, 31, 1, 60, 16, 8, 1, 2);
    run_scan("hits near threshold", -1);

    // code lists
    configure(5, 100, 40, 3, 16, 8, 1, 2);
    run_scan("step overshooting the stop code", -1);
    configure(250, 255, 3, 3, 16, 8, 1, 2);
    run_scan("step past code 255", -1);
    configure(100, 255, 200, 3, 16, 8, 1, 2);
    run_scan("step beyond the code range", -1);
    configure(50, 10, 1, 3, 16, 8, 1, 2);
    run_scan("start above stop", -1);
    configure(40, 60, 0, 3, 16, 8, 1, 2);
    run_scan("step 0", -1);
    configure(0, 255, 51, 4, 16, 8, 1, 2);
    run_scan("full range in steps of 51", -1);

    // bursts and strobe timing
    configure(100, 100, 1, 1, 16, 8, 1, 2);
    run_scan("burst 1", 1);
    configure(100, 100, 1, 0, 16, 8, 1, 2);
    run_scan("burst 0", 1);
    configure(100, 102, 1, 255, 14, 4, 1, 2);
    run_scan("burst 255", 255);
    configure(60, 62, 1, 6, 4, 8, 1, 2);
    run_scan("period below its floor", 6);
    configure(60, 62, 1, 6, 10, 44, 1, 2);
    run_scan("period below STROBE_LOW", 6);
    configure(60, 62, 1, 6, 20, 0, 1, 2);
    run_scan("STROBE_LOW 0", 6);
    configure(60, 62, 1, 6, 20, 1, 0, 0);
    run_scan("window 0", -1);
    configure(60, 61, 1, 4, 255, 200, 15, 15);
    channel.line_delay_ns = 0.0;
    channel.line_delay_ns = 28 * CLOCK_NS + 10.0 - channel.rise_delay_ns(60 * channel.INJ_FC_CODE);
    run_scan("longest window, hits in its last crossing", 4);
    channel.line_delay_ns = 0.0;

    window_edge_cases();
    latency_cases();

    // handshake
    configure(30, 40, 5, 6, 20, 8, 1, 2);
    ack_wait_cycles = 300;
    run_scan("acknowledge after 300 cycles", -1);
    ack_wait_cycles = 0;
    configure(30, 40, 5, 30, 40, 8, 1, 2);
    poke_during_scan = 1'b1;
    run_scan("acknowledge, start and writes during a burst", -1);
    poke_during_scan = 1'b0;

    mid_scan_reset();

    // COVERAGE
    if (short_hits_counted == 0) fail("no counted hit was shorter than a clock period");
    if (unsampled_hits_counted == 0) fail("no counted hit fell before the next clock edge");
    expect_value("predictions read out", predictions_read, predictions);
    $display("pulses %0d, events %0d, strobes %0d, bursts %0d, short hits counted %0d, hits between edges counted %0d",
             channel.pulses, events, strobes, predictions, short_hits_counted, unsampled_hits_counted);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
