`timescale 1ns / 1ps

// d_cosim top of the phase generator. vlnggen orders ports by name, so the pins travel in one
// vector each way, most significant bit first, which is also the order of the d_cosim port lists.
module phasegen_cosim (
    input  logic [3:0]  inputs,
    output logic [11:0] outputs
);

  phasegen core (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .chop_en(inputs[1]),
      .cmp(inputs[0]),
      .ph1(outputs[11]),
      .ph1d(outputs[10]),
      .ph2(outputs[9]),
      .ph2d(outputs[8]),
      .phr(outputs[7]),
      .phs(outputs[6]),
      .phc(outputs[5]),
      .dacp(outputs[4]),
      .dacn(outputs[3]),
      .chop(outputs[2]),
      .dout(outputs[1]),
      .dclk(outputs[0])
  );

endmodule
