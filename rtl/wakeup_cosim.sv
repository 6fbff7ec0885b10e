// Vector ports for ngspice's d_cosim, which takes one input and one output vector.
`timescale 1ns / 1ps

module wakeup_cosim (
    input  logic [1:0] inputs,
    output logic [3:0] outputs
);

  wakeup sequencer (
      .clk    (inputs[0]),
      .pd     (inputs[1]),
      .bias_en(outputs[0]),
      .run    (outputs[1]),
      .hit_en (outputs[2]),
      .ready  (outputs[3])
  );

endmodule
