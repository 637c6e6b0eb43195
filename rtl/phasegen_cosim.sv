`timescale 1ns / 1ps

// d_cosim top of the phase generator. vlnggen orders ports by name, so the pins travel in one
// vector each way, most significant bit first, which is also the order of the d_cosim port lists.
module phasegen_cosim (
    input  logic [2:0]  inputs,
    output logic [10:0] outputs
);

  phasegen core (
      .clk(inputs[2]),
      .rst_n(inputs[1]),
      .cmp(inputs[0]),
      .ph1(outputs[10]),
      .ph1d(outputs[9]),
      .ph2(outputs[8]),
      .ph2d(outputs[7]),
      .phr(outputs[6]),
      .phs(outputs[5]),
      .phc(outputs[4]),
      .dacp(outputs[3]),
      .dacn(outputs[2]),
      .dout(outputs[1]),
      .dclk(outputs[0])
  );

endmodule
