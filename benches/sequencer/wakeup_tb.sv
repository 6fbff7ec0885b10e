// Self-checking testbench of the wake-up sequencer against a cycle-counting reference model.
`timescale 1ns / 1ps

module wakeup_tb;

  localparam int RUN_CYCLES = 24;
  localparam int READY_CYCLES = 48;
  localparam int BIAS_EDGE = 2;
  localparam int RUN_EDGE = BIAS_EDGE + RUN_CYCLES;
  localparam int READY_EDGE = RUN_EDGE + READY_CYCLES;
  localparam int EPISODES = 120;
  localparam int HALF_PERIOD_PS = 12500;
  localparam int PERIOD_PS = 2 * HALF_PERIOD_PS;
  // The per-cycle compare sits here after each rising edge; PD never moves at this offset.
  localparam int SAMPLE_PS = 6234;

  logic clk = 1'b0;
  logic pd = 1'b1;
  wire  bias_en, run, hit_en, ready;

  wakeup #(
      .RUN_CYCLES  (RUN_CYCLES),
      .READY_CYCLES(READY_CYCLES)
  ) dut (
      .clk    (clk),
      .pd     (pd),
      .bias_en(bias_en),
      .run    (run),
      .hit_en (hit_en),
      .ready  (ready)
  );

  // 40 MHz clock
  always #(HALF_PERIOD_PS * 1ps) clk = ~clk;

  // Reference model: the outputs follow from the number of rising edges seen with PD low since it
  // last fell. The first edge after the release loads the first synchroniser stage.
  int awake_edges = 0;

  always @(posedge clk)
    if (pd === 1'b0 && awake_edges < READY_EDGE) awake_edges++;

  always @(posedge pd) awake_edges = 0;

  function automatic logic [3:0] expected();
    return {awake_edges >= READY_EDGE, awake_edges >= READY_EDGE, awake_edges >= RUN_EDGE,
            awake_edges >= BIAS_EDGE};
  endfunction

  // Comparison of all four outputs
  int checks = 0;
  int failures = 0;

  task automatic compare(input string where);
    logic [3:0] seen;
    seen = {ready, hit_en, run, bias_en};
    checks++;
    if (seen !== expected()) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0.3f ns (%s): ready hit_en run bias_en = %b, expected %b, %0d edges awake",
                 $realtime, where, seen, expected(), awake_edges);
    end
  endtask

  always @(posedge clk) begin
    #(SAMPLE_PS * 1ps);
    compare("cycle");
  end

  // Stimulus timing, in picoseconds after a rising edge. PD moves neither on an edge nor on the
  // compare instants, so the order of events in a time step never decides a result.
  int seed = 7411;
  int near_edge_releases = 0;
  int phase_hits[4];
  int short_pulses = 0;
  int long_pulses = 0;

  function automatic longint now_ps();
    return longint'($realtime / 1ps);
  endfunction

  function automatic longint offset_now();
    return (now_ps() - HALF_PERIOD_PS) % PERIOD_PS;
  endfunction

  function automatic int clear_of_samples(input int offset);
    if (offset == SAMPLE_PS - 1 || offset == SAMPLE_PS) return SAMPLE_PS + 1;
    return offset;
  endfunction

  function automatic int pick_offset();
    case ($unsigned($random(seed)) % 8)
      0: return 2;
      1: return 50;
      2: return PERIOD_PS - 2;
      3: return PERIOD_PS - 50;
      default: return clear_of_samples(200 + $unsigned($random(seed)) % (PERIOD_PS - 400));
    endcase
  endfunction

  // the next instant at this offset after a rising edge, strictly later than now
  task automatic wait_until(input int offset);
    longint delay;
    delay = offset - offset_now();
    if (delay <= 0) delay += PERIOD_PS;
    #(delay * 1ps);
  endtask

  task automatic set_pd(input logic level);
    pd = level;
    #1ps;
    compare(level ? "pd asserted" : "pd released");
  endtask

  // release after some rising edges; none means a glitch that ends inside the cycle
  task automatic release_pd(input int edges, input int offset);
    int room;
    if (edges == 0) begin
      room = PERIOD_PS - 2 - int'(offset_now());
      if (room < 1) edges = 1;
      else offset = clear_of_samples(int'(offset_now()) + 1 + $unsigned($random(seed)) % room);
    end
    repeat (edges) @(posedge clk);
    wait_until(offset);
    if (offset < 100 || offset > PERIOD_PS - 100) near_edge_releases++;
    set_pd(1'b0);
  endtask

  // awake length by phase: synchroniser, counting to RUN, counting to READY, ready
  function automatic int awake_length(input int phase);
    case (phase)
      0: return $unsigned($random(seed)) % BIAS_EDGE;
      1: return BIAS_EDGE + $unsigned($random(seed)) % RUN_CYCLES;
      2: return RUN_EDGE + $unsigned($random(seed)) % READY_CYCLES;
      default: return READY_EDGE + $unsigned($random(seed)) % 40;
    endcase
  endfunction

  function automatic int phase_of(input int edges);
    if (edges < BIAS_EDGE) return 0;
    if (edges < RUN_EDGE) return 1;
    if (edges < READY_EDGE) return 2;
    return 3;
  endfunction

  initial begin
    int phase;
    int edges;
    int high_edges;

    // power-up with PD high
    repeat (4) @(posedge clk);
    release_pd(3, pick_offset());

    for (int episode = 0; episode < EPISODES; episode++) begin
      phase = episode % 4;
      edges = awake_length(phase);
      repeat (edges) @(posedge clk);
      wait_until(pick_offset());
      phase_hits[phase_of(awake_edges)]++;
      set_pd(1'b1);

      // PD high: sub-cycle glitch, a few cycles, or longer than the whole wake-up
      case ($unsigned($random(seed)) % 3)
        0: high_edges = 0;
        1: high_edges = 1 + $unsigned($random(seed)) % (READY_EDGE - 1);
        default: high_edges = READY_EDGE + 1 + $unsigned($random(seed)) % 60;
      endcase
      if (high_edges > READY_EDGE) long_pulses++;
      else short_pulses++;
      release_pd(high_edges, pick_offset());
    end

    // one full wake-up to finish
    repeat (READY_EDGE + 8) @(posedge clk);
    #(SAMPLE_PS * 1ps + 1ps);

    foreach (phase_hits[index])
      if (phase_hits[index] == 0) begin
        failures++;
        $display("coverage: PD never asserted in phase %0d", index);
      end
    if (short_pulses == 0 || long_pulses == 0 || near_edge_releases == 0) begin
      failures++;
      $display("coverage: %0d short and %0d long PD pulses, %0d releases near an edge", short_pulses,
               long_pulses, near_edge_releases);
    end

    $display({"coverage: PD asserted %0d/%0d/%0d/%0d times in synchroniser/run count/ready count/ready, ",
              "%0d short and %0d long pulses, %0d releases within 100 ps of an edge"},
             phase_hits[0], phase_hits[1], phase_hits[2], phase_hits[3], short_pulses, long_pulses,
             near_edge_releases);
    $display("sequencer bench: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
