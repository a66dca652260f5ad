// Behavioural Ketfe channel for the sequencer bench: injected code to HIT pulse.
`timescale 1ns/1ps

module ketfe_channel #(
  parameter real    CLOCK_NS       = 25.0,
  parameter real    CLOCK_PHASE_NS = 12.5,   // time of the first rising clock edge
  parameter integer SEED           = 4242
) (
  input  logic       strobe,
  input  logic       test_en,
  input  logic [7:0] inj_code,
  output logic       hit
);

  `include "channel_tt.svh"

  localparam integer MAX_PULSES  = 100000;
  localparam real    MIN_HIT_NS  = 0.3;

  // BENCH SETTINGS
  real threshold_fc  = 1.0;
  real line_delay_ns = 0.0;   // STROBE line from the sequencer to the injector switch

  // PULSE RECORD
  // Every pulse as it appears on HIT, with overlapping pulses as one.
  real    rise_ns [0:MAX_PULSES-1];
  real    fall_ns [0:MAX_PULSES-1];
  integer pulses;                  // rising edges so far
  integer injections;
  integer seed;
  integer active;
  real    last_charge_fc;

  // CR-RC LEADING AND TRAILING EDGES
  // x e^(1-x) in units of the peaking time; the pulse is above a fraction r
  // of its peak between the two roots.
  function automatic real shape(input real x);
    shape = x * $exp(1.0 - x);
  endfunction

  function automatic real rising_root(input real r);
    real low, high, middle;
    low = 0.0;
    high = 1.0;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (shape(middle) < r) low = middle;
      else                   high = middle;
    end
    rising_root = 0.5 * (low + high);
  endfunction

  function automatic real falling_root(input real r);
    real low, high, middle;
    low = 1.0;
    high = 60.0;
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (shape(middle) > r) low = middle;
      else                   high = middle;
    end
    falling_root = 0.5 * (low + high);
  endfunction

  // The CR-RC edge is stretched so that its walk from 1.25 to 10 fC at a
  // 1 fC threshold equals the measured walk; the discriminator's own walk is
  // inside that figure.
  real time_scale_ns;
  initial time_scale_ns = WALK_NS / (rising_root(0.8) - rising_root(0.1));

  function automatic real rise_delay_ns(input real charge_fc);
    rise_delay_ns = line_delay_ns + DISC_DELAY_NS
                  + time_scale_ns * rising_root(threshold_fc / charge_fc);
  endfunction

  function automatic real length_ns(input real charge_fc);
    real r;
    r = threshold_fc / charge_fc;
    length_ns = time_scale_ns * (falling_root(r) - rising_root(r));
    if (length_ns < MIN_HIT_NS) length_ns = MIN_HIT_NS;
  endfunction

  // A rising edge on a clock edge has no defined order against it in
  // simulation, so such an edge is moved 1 ps later.
  function automatic real clear_of_clock(input real at_ns);
    real phase_ps;
    at_ns = $floor(at_ns * 1000.0 + 0.5) / 1000.0;
    phase_ps = (at_ns - CLOCK_PHASE_NS) * 1000.0;
    phase_ps = phase_ps - $floor(phase_ps / (CLOCK_NS * 1000.0)) * CLOCK_NS * 1000.0;
    if ($rtoi(phase_ps + 0.5) == 0 || $rtoi(phase_ps + 0.5) == $rtoi(CLOCK_NS * 1000.0))
      clear_of_clock = at_ns + 0.001;
    else
      clear_of_clock = at_ns;
  endfunction

  task automatic fire(input real delay_ns, input real width_ns);
    fork
      begin
        #(delay_ns);
        active = active + 1;
        hit = 1'b1;
        #(width_ns);
        active = active - 1;
        if (active == 0) hit = 1'b0;
      end
    join_none
  endtask

  initial begin
    hit = 1'b0;
    pulses = 0;
    injections = 0;
    active = 0;
    seed = SEED;
    last_charge_fc = 0.0;
  end

  // INJECTION
  // The rising STROBE edge injects; the falling edge injects the opposite
  // charge, which never fires.
  always @(posedge strobe) if (test_en === 1'b1) begin : inject
    real charge_fc, delay_ns, at_ns;
    injections = injections + 1;
    charge_fc = inj_code * INJ_FC_CODE + ENC_FC * $dist_normal(seed, 0, 1000000) / 1.0e6;
    last_charge_fc = charge_fc;
    if (charge_fc > threshold_fc) begin
      delay_ns = rise_delay_ns(charge_fc);
      at_ns = clear_of_clock($realtime + delay_ns);
      fire(at_ns - $realtime, length_ns(charge_fc));
    end
  end

  always @(hit)
    if (hit) begin
      if (pulses < MAX_PULSES) begin
        rise_ns[pulses] = $realtime;
        fall_ns[pulses] = -1.0;
      end
      pulses = pulses + 1;
    end else if (pulses > 0 && pulses <= MAX_PULSES)
      fall_ns[pulses - 1] = $realtime;

endmodule
