`timescale 1ns / 100fs

// Unknown outputs of the phase generator during and after reset, chopped and unchopped
module phasegen_reset_tb;
  localparam real Period = 1953.125;
  localparam real Assert = 5.0;
  localparam real Release = 3 * Period + 500.0;
  localparam real Fill = 100.0;
  localparam int Outputs = 15;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;

  // one generator in each mode, index 0 with chop_en low and 1 with chop_en high
  wire [Outputs-1:0] unchopped, chopped;

  phasegen unchopped_dut (
      .clk(clk),
      .rst_n(rst_n),
      .chop_en(1'b0),
      .cmp(cmp),
      .ph1(unchopped[0]),
      .ph1d(unchopped[1]),
      .ph2(unchopped[2]),
      .ph2d(unchopped[3]),
      .phr(unchopped[4]),
      .phs(unchopped[5]),
      .phc(unchopped[6]),
      .dacp(unchopped[7]),
      .dacn(unchopped[8]),
      .chop(unchopped[9]),
      .dout(unchopped[10]),
      .dclk(unchopped[11]),
      .ph1e(unchopped[12]),
      .ph2e(unchopped[13]),
      .ph2de(unchopped[14])
  );

  phasegen chopped_dut (
      .clk(clk),
      .rst_n(rst_n),
      .chop_en(1'b1),
      .cmp(cmp),
      .ph1(chopped[0]),
      .ph1d(chopped[1]),
      .ph2(chopped[2]),
      .ph2d(chopped[3]),
      .phr(chopped[4]),
      .phs(chopped[5]),
      .phc(chopped[6]),
      .dacp(chopped[7]),
      .dacn(chopped[8]),
      .chop(chopped[9]),
      .dout(chopped[10]),
      .dclk(chopped[11]),
      .ph1e(chopped[12]),
      .ph2e(chopped[13]),
      .ph2de(chopped[14])
  );

  initial begin
    #(Period / 4);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  always #(Period * 1.5) cmp = !cmp;

  function automatic string name(input int k);
    case (k)
      0: return "ph1";
      1: return "ph1d";
      2: return "ph2";
      3: return "ph2d";
      4: return "phr";
      5: return "phs";
      6: return "phc";
      7: return "dacp";
      8: return "dacn";
      9: return "chop";
      10: return "dout";
      11: return "dclk";
      12: return "ph1e";
      13: return "ph2e";
      default: return "ph2de";
    endcase
  endfunction

  bit [Outputs-1:0] unknown [0:1] = '{'0, '0};
  int instants = 0;

  function automatic logic pin(input int mode, input int k);
    return mode == 1 ? chopped[k] : unchopped[k];
  endfunction

  task automatic sample(input string when);
    instants++;
    for (int mode = 0; mode < 2; mode++)
      for (int k = 0; k < Outputs; k++) begin
        // Icarus's $isunknown takes any function result for unknown, so the level is copied first
        logic level = pin(mode, k);
        if ($isunknown(level)) begin
          if (!unknown[mode][k])
            $fdisplay(32'h8000_0002, "phasegen_reset_tb: %s is %b at %.3f ns with chop_en %0d (%s)",
                      name(k), level, $realtime, mode, when);
          unknown[mode][k] = 1'b1;
        end
      end
  endtask

  // sample times (ns) after reset asserts, and after a clock edge in every slot of the period
  real in_reset [0:5] = '{0.01, 1.0, 10.0, 100.0, 1000.0, 5000.0};
  real after_edge [0:5] = '{3.0, 12.0, 26.0, 40.0, 500.0, 1900.0};

  task automatic sample_after_reset(input string when);
    real now = $realtime;
    for (int i = 0; i < 6; i++) begin
      #(now + in_reset[i] - $realtime);
      sample(when);
    end
  endtask

  task automatic sample_after_edge(input string when);
    real now = $realtime;
    for (int i = 0; i < 6; i++) begin
      #(now + after_edge[i] - $realtime);
      sample(when);
    end
  endtask

  initial begin
    // reset from power-up, with the chain still unknown
    #(Assert);
    rst_n = 1'b0;
    sample_after_reset("in reset");

    // release between clock edges, then wait out the chain
    #(Release - $realtime);
    rst_n = 1'b1;
    #(Fill);
    sample("chain filled");
    for (int period = 0; period < 4; period++) begin
      @(posedge clk);
      sample_after_edge("running");
    end

    // reset again in the middle of period 1, and release it in period 2
    @(posedge clk);
    #(500.0);
    rst_n = 1'b0;
    sample_after_reset("in reset from period 1");
    @(posedge clk);
    #(600.0);
    rst_n = 1'b1;
    #(Fill);
    sample("chain filled again");
    for (int period = 0; period < 4; period++) begin
      @(posedge clk);
      sample_after_edge("running again");
    end

    $fdisplay(32'h8000_0002, "phasegen_reset_tb: %0d instants sampled", instants);
    $display("unknown_outputs = %0d", $countones(unknown[0]) + $countones(unknown[1]));
    $finish(0);
  end
endmodule
