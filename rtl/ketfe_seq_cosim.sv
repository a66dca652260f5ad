// Burst harness around ketfe_seq for ngspice d_cosim.
`timescale 1ns/1ps

module ketfe_seq_cosim (
  input  logic [2:0]  din,   // hit, rst_n, clk
  output logic [10:0] dout   // done, test_en, strobe, inj_code
);

  localparam int CODES = 7;
  localparam logic [7:0] BURST = 8'd2;

  // Calibration burst before the scan: 1.0 fC nominal at 0.0359 fC a code.
  // The bench's threshold follower holds its peak and stops before the scan,
  // so every code below is judged against this code, through the same Cinj.
  localparam logic [7:0] CAL_CODE = 8'd28;

  // 0, 0.5, 1.15, 1.26, 2 fC and full scale at 0.0359 fC a code; 1.15 fC
  // sits just above the 1 fC threshold, where the crossing is late
  function automatic logic [7:0] code_at(input integer position);
    case (position)
      0: code_at = 8'd0;
      1: code_at = 8'd14;
      2: code_at = 8'd32;
      3: code_at = 8'd35;
      4: code_at = 8'd56;
      5: code_at = 8'd255;
      default: code_at = 8'd0;
    endcase
  endfunction

  logic clk, rst_n, hit;
  assign {hit, rst_n, clk} = din;

  logic       start, count_ack, count_valid, busy, strobe, test_en, done;
  logic [7:0] code, inj_code, count, count_code;

  ketfe_seq dut (
    .clk, .rst_n, .start,
    .code_start(code), .code_stop(code), .code_step(8'd1),
    .burst_len(BURST), .strobe_period(8'd57), .strobe_low(8'd44),
    .latency(4'd1), .window(4'd2),
    .hit, .count_ack,
    .inj_code, .strobe, .test_en, .count, .count_code, .count_valid, .busy
  );

  assign dout = {done, test_en, strobe, inj_code};

  // SCAN OF THE CODE LIST
  // The last code is repeated after the full-scale one, so that a false hit
  // from the full-scale release lobe would show as a count at code 0.

  integer log_file, index, wait_cycles;

  // One burst at one code; the calibration burst logs its own line, which the
  // post-processor reads as the threshold reference and does not judge.
  task automatic run_code(input logic [7:0] burst_code, input logic calibration);
    code = burst_code;
    repeat (2) @(posedge clk);
    start = 1'b1;
    @(posedge clk);
    start = 1'b0;
    wait_cycles = 0;
    while (!count_valid && wait_cycles < 4000) begin
      @(posedge clk);
      wait_cycles = wait_cycles + 1;
    end
    if (calibration) begin
      if (count_valid)
        $fdisplay(log_file, "calibration code %0d count %0d burst %0d", count_code, count, BURST);
      else
        $fdisplay(log_file, "calibration code %0d timeout", code);
    end else begin
      if (count_valid)
        $fdisplay(log_file, "code %0d count %0d burst %0d", count_code, count, BURST);
      else
        $fdisplay(log_file, "code %0d timeout", code);
    end
    count_ack = 1'b1;
    @(posedge clk);
    count_ack = 1'b0;
    while (busy) @(posedge clk);
  endtask

  initial begin
    start = 1'b0;
    count_ack = 1'b0;
    done = 1'b0;
    code = code_at(0);
    log_file = $fopen("burst_counts.txt", "w");
    @(posedge rst_n);
    run_code(CAL_CODE, 1'b1);
    for (index = 0; index < CODES; index = index + 1)
      run_code(code_at(index), 1'b0);
    $fdisplay(log_file, "end");
    $fclose(log_file);
    done = 1'b1;
  end

endmodule
