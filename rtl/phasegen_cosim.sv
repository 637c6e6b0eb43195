`timescale 1ns / 1ps

// d_cosim top of the phase generator. vlnggen orders ports by name, so the pins travel in one
// vector each way, most significant bit first, which is also the order of the d_cosim port lists.
module phasegen_cosim (
    input  logic [3:0]  inputs,
    output logic [14:0] outputs
);

  phasegen core (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .chop_en(inputs[1]),
      .cmp(inputs[0]),
      .ph1(outputs[14]),
      .ph1d(outputs[13]),
      .ph2(outputs[12]),
      .ph2d(outputs[11]),
      .phr(outputs[10]),
      .phs(outputs[9]),
      .phc(outputs[8]),
      .dacp(outputs[7]),
      .dacn(outputs[6]),
      .chop(outputs[5]),
      .dout(outputs[4]),
      .dclk(outputs[3]),
      .ph1e(outputs[2]),
      .ph2e(outputs[1]),
      .ph2de(outputs[0])
  );

endmodule
