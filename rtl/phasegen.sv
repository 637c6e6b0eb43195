`timescale 1ns / 1ps

// Phase generator of the shared-OTA modulator, with early phases for the first integrator (ph1e,
// ph2e, ph2de) that reach into the reset slot R1. The register q toggles on every rising clock
// edge and names the period (q = 1 in period 1), and every slot edge is a tap of a chain of 56 kit
// delay cells behind it, so the reset slot, the non-overlap gaps and the bottom-plate delays are
// whole numbers of cell delays and move with the corner. The DAC selects gate the delayed phase 1
// with the comparator's latched decision, and the bitstream register takes that decision on the
// edge that starts period 2. The chop register is clocked by a tap in the middle of R1, where the
// OTA is being reset, and toggles once a modulator cycle while chop_en is high.
module phasegen (
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    input  logic cmp,
    output logic ph1,
    output logic ph1d,
    output logic ph2,
    output logic ph2d,
    output logic phr,
    output logic phs,
    output logic phc,
    output logic dacp,
    output logic dacn,
    output logic chop,
    output logic dout,
    output logic dclk,
    output logic ph1e,
    output logic ph2e,
    output logic ph2de
);

  // chain taps, in cell delays after the clock edge
  localparam int BottomPlate = 4;
  localparam int ResetStart = 8;
  localparam int StrobeStart = 18;
  localparam int ChopRelease = 28;
  localparam int StrobeEnd = 44;
  localparam int ResetEnd = 48;
  localparam int PhaseStart = 52;
  localparam int PhaseDelayed = 56;

  logic q;
  logic started;
  logic [PhaseDelayed:0] chain;

  // period register and bitstream
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q <= 1'b0;
      started <= 1'b0;
      dout <= 1'b0;
      dclk <= 1'b0;
    end else begin
      q <= !q;
      started <= started | q;
      dclk <= q;
      if (q) dout <= cmp;
    end
  end

  // delay chain
  assign chain[0] = q;

  for (genvar i = 0; i < PhaseDelayed; i++) begin : delay
    (* dont_touch = "true" *)
    sky130_fd_sc_hd__dlygate4sd3_1 stage (
        .A(chain[i]),
        .X(chain[i+1])
    );
  end

  // The chain drains for 56 cell delays after rst_n falls, so every phase is gated by rst_n,
  // and rst_n must stay low for longer than the chain (about 65 ns at the slow corner).

  // integration phases
  // Phase 2 waits for the first period 2 after reset, because the taps of a rising q would
  // otherwise give a short ph2d pulse at the start of the first period 1.
  assign ph1 = rst_n & q & chain[PhaseStart];
  assign ph2 = rst_n & started & !q & !chain[PhaseStart];
  assign ph1d = rst_n & chain[BottomPlate] & chain[PhaseDelayed];
  assign ph2d = rst_n & started & !chain[BottomPlate] & !chain[PhaseDelayed];

  // early phases of integrator 1
  // Cs1's top-plate switch to the summing node closes at the start of R1, so the reset and not
  // the integrator supplies its channel charge. Cs1 keeps its top plate on vcmi and its bottom
  // plate on the input until the end of R1, so its sampling ends with the reset.
  assign ph1e = rst_n & q & chain[ResetStart];
  assign ph2e = rst_n & started & !chain[ResetEnd] & !chain[PhaseStart];
  assign ph2de = rst_n & started & !chain[PhaseStart] & !chain[PhaseDelayed];

  // reset slot, adder sum and comparator strobe
  assign phr = rst_n & (chain[ResetStart] ^ chain[ResetEnd]);
  assign phs = rst_n & chain[ResetStart] & !chain[ResetEnd];
  assign phc = rst_n & chain[StrobeStart] & !chain[StrobeEnd];

  // DAC selects
  assign dacp = ph1d & cmp;
  assign dacn = ph1d & !cmp;

  // chop state
  // The tap rises only in R1, 20 cell delays after the slot starts and as many before it ends.
  // The flow constrains this register with a generated clock of half the clock frequency.
  always_ff @(posedge chain[ChopRelease] or negedge rst_n) begin
    if (!rst_n) chop <= 1'b0;
    else chop <= chop_en & !chop;
  end

endmodule
