`timescale 1ns / 1ps

module rs_control_cosim (
    input  logic [4:0]  inputs,
    output logic [15:0] outputs
);

  rs_control #(
      .N_CHANNELS(1)
  ) control (
      .clk  (inputs[0]),
      .rst_n(inputs[1]),
      .en   (inputs[2]),
      .start(inputs[3]),
      .cmp  (inputs[4]),
      .pd   (outputs[15]),
      .smp  (outputs[14]),
      .rst  (outputs[13]),
      .ready(outputs[12]),
      .valid(outputs[11]),
      .ovf  (outputs[10]),
      .code (outputs[9:0])
  );

endmodule
