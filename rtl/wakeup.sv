// Wake-up sequencer of the channel. PD resets it at once and holds every output low; once PD falls,
// the release is synchronised to CLK over two flip-flops and raises BIAS_EN. A counter then raises RUN
// after RUN_CYCLES and HIT_EN with READY after READY_CYCLES more, so a short PD pulse always restarts
// the whole sequence.
`timescale 1ns / 1ps

module wakeup #(
    parameter int RUN_CYCLES   = 24,
    parameter int READY_CYCLES = 48
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic run,
    output logic hit_en,
    output logic ready
);

  localparam int LAST  = RUN_CYCLES + READY_CYCLES;
  localparam int WIDTH = $clog2(LAST + 1);

  logic [1:0] release_sync;
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= '0;
      count        <= '0;
      run          <= 1'b0;
      ready        <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      if (release_sync[1] && !ready) count <= count + 1'b1;
      if (release_sync[1] && count == WIDTH'(RUN_CYCLES - 1)) run <= 1'b1;
      if (release_sync[1] && count == WIDTH'(LAST - 1)) ready <= 1'b1;
    end
  end

  assign bias_en = release_sync[1];
  assign hit_en  = ready;

endmodule
