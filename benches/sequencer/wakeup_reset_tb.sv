// Reset test of the wake-up sequencer: no unknown output once PD has been asserted.
`timescale 1ns / 1ps

module wakeup_reset_tb;

  localparam int HALF_PERIOD_PS = 12500;
  localparam int PERIOD_PS = 2 * HALF_PERIOD_PS;
  localparam int PULSES = 400;

  // Three copies power up with every flop unknown. The first sees PD rise with the clock running,
  // the second with the clock stopped, the third only after clocking with PD low.
  localparam int COPIES = 3;

  logic clk_running = 1'b0;
  logic clk_stopped;
  logic clock_enable = 1'b0;
  logic pd[COPIES];
  logic [3:0] outputs[COPIES];
  logic clocks[COPIES];
  bit armed[COPIES];

  always #(HALF_PERIOD_PS * 1ps) clk_running = ~clk_running;
  assign clk_stopped = clk_running & clock_enable;
  assign clocks[0] = clk_running;
  assign clocks[1] = clk_stopped;
  assign clocks[2] = clk_running;

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    wakeup dut (
        .clk    (clocks[copy]),
        .pd     (pd[copy]),
        .bias_en(outputs[copy][0]),
        .run    (outputs[copy][1]),
        .hit_en (outputs[copy][2]),
        .ready  (outputs[copy][3])
    );

    always @(posedge pd[copy]) armed[copy] = 1'b1;

    // every change of an output is a sample too
    always @(outputs[copy]) begin
      #0;
      sample(copy);
    end
  end

  int samples = 0;
  int unknown_outputs = 0;

  task automatic sample(input int copy);
    if (armed[copy]) begin
      samples++;
      if ($isunknown(outputs[copy])) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0.3f ns in copy %0d: ready hit_en run bias_en = %b, pd = %b",
                   $realtime, copy, outputs[copy], pd[copy]);
      end
    end
  endtask

  task automatic sample_all();
    for (int copy = 0; copy < COPIES; copy++) sample(copy);
  endtask

  // samples just after each clock edge and each PD edge
  always @(clk_running) begin
    #1ps;
    sample_all();
  end

  int seed = 5303;

  initial begin
    int offset;
    int length;

    pd[0] = 1'bx;
    pd[1] = 1'bx;
    pd[2] = 1'b0;

    // power-up
    #3ns pd[0] = 1'b1;
    #1ps sample_all();
    #4ns pd[1] = 1'b1;
    #1ps sample_all();
    repeat (6) @(posedge clk_running);
    #3ns pd[2] = 1'b1;
    #1ps sample_all();
    repeat (3) @(posedge clk_running);
    #2ns clock_enable = 1'b1;

    // PD pulses from a picosecond to beyond the wake-up, at any time in the cycle
    for (int pulse = 0; pulse < PULSES; pulse++) begin
      repeat ($unsigned($random(seed)) % 90) @(posedge clk_running);
      offset = $unsigned($random(seed)) % PERIOD_PS;
      #(offset * 1ps);
      for (int copy = 0; copy < COPIES; copy++) pd[copy] = 1'b1;
      #1ps sample_all();

      case ($unsigned($random(seed)) % 3)
        0: length = 1 + $unsigned($random(seed)) % 50;
        1: length = 1 + $unsigned($random(seed)) % PERIOD_PS;
        default: length = 1 + $unsigned($random(seed)) % (100 * PERIOD_PS);
      endcase
      #(length * 1ps);
      for (int copy = 0; copy < COPIES; copy++) pd[copy] = 1'b0;
      #1ps sample_all();
    end

    repeat (100) @(posedge clk_running);
    #2ns;
    $display("sequencer reset: samples = %0d unknown_outputs = %0d", samples, unknown_outputs);
    $finish;
  end

endmodule
