`timescale 1ns / 100fs

// Self-checking bench of the phase generator with the kit's delay-cell delays
module phasegen_tb;
  localparam real Period = 1953.125;
  localparam real Release = 3 * Period + 500.0;
  localparam int Cycles = 120;
  localparam int MaxPulses = 512;
  localparam int MaxMessages = 40;
  localparam real Open = 1.0e30;

  // limits, in ns
  localparam real MinGap = 1.0;
  localparam real TrailMin = 1.5;
  localparam real TrailMax = 2.5;
  localparam real ResetMin = 16.0;
  localparam real ResetMax = 24.0;
  localparam real CmpDelay = 3.0;
  localparam real ChopAfterStart = 2.0;
  localparam real ChopBeforeEnd = 5.0;
  localparam real ChopAmbiguity = 0.3;
  localparam real ChopSpread = 0.1;

  // output indices
  localparam int Ph1 = 0, Ph1d = 1, Ph2 = 2, Ph2d = 3, Phr = 4, Phs = 5, Phc = 6;
  localparam int Dacp = 7, Dacn = 8, Dout = 9, Dclk = 10, Ph1e = 11, Ph2e = 12, Ph2de = 13;
  localparam int Outputs = 14;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp = 1'b0;
  logic chop_en = 1'b1;
  logic ph1, ph1d, ph2, ph2d, phr, phs, phc, dacp, dacn, chop, dout, dclk, ph1e, ph2e, ph2de;
  wire [Outputs-1:0] outputs = {ph2de, ph2e, ph1e, dclk, dout, dacn, dacp, phc, phs, phr, ph2d,
                                ph2, ph1d, ph1};

  phasegen dut (.*);

  // Dump for the power estimate, from the release of reset on, so that the activity is that
  // of normal operation
  string vcd_file;
  initial
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      #(Release);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end

  // clock, edges at the middle of a 2 ns ramp
  initial begin
    #(Period / 4);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  // Each strobe latches a new decision 3 ns later, from a fixed pattern with runs of ones and
  // zeros, so both bit values and both DAC selects occur.
  localparam logic [15:0] Pattern = 16'b1100_1010_0111_0001;
  int decision = 0;
  always @(posedge phc) begin
    #(CmpDelay);
    cmp = Pattern[decision % 16];
    decision++;
  end

  // pulse records
  real rise [0:Outputs-1][0:MaxPulses-1];
  real fall [0:Outputs-1][0:MaxPulses-1];
  int count [0:Outputs-1];
  bit armed = 1'b0;
  int failures = 0;

  for (genvar k = 0; k < Outputs; k++) begin : record
    always @(outputs[k]) begin
      if (armed && outputs[k] === 1'b1 && count[k] < MaxPulses) begin
        rise[k][count[k]] = $realtime;
        fall[k][count[k]] = Open;
        count[k]++;
      end else if (armed && outputs[k] === 1'b0 && count[k] > 0) begin
        fall[k][count[k]-1] = $realtime;
      end
    end
  end

  function automatic string name(input int k);
    case (k)
      Ph1: return "ph1";
      Ph1d: return "ph1d";
      Ph2: return "ph2";
      Ph2d: return "ph2d";
      Phr: return "phr";
      Phs: return "phs";
      Phc: return "phc";
      Dacp: return "dacp";
      Dacn: return "dacn";
      Dout: return "dout";
      Dclk: return "dclk";
      Ph1e: return "ph1e";
      Ph2e: return "ph2e";
      default: return "ph2de";
    endcase
  endfunction

  function automatic void fail(input string message);
    failures++;
    if (failures <= MaxMessages) $fdisplay(32'h8000_0002, "phasegen_tb: %s", message);
  endfunction

  // pulses of a and b closer than gap, or overlapping for a gap of 0
  function automatic void check_apart(input int a, input int b, input real gap);
    for (int i = 0; i < count[a]; i++)
      for (int j = 0; j < count[b]; j++)
        if (rise[b][j] < fall[a][i] + gap && rise[a][i] < fall[b][j] + gap)
          fail($sformatf("%s at %.3f ns and %s at %.3f ns are less than %.1f ns apart",
                         name(a), rise[a][i], name(b), rise[b][j], gap));
  endfunction

  function automatic void check_trail(input int phase, input int delayed);
    if (count[delayed] != count[phase])
      fail($sformatf("%0d pulses of %s against %0d of %s", count[delayed], name(delayed),
                     count[phase], name(phase)));
    for (int i = 0; i < count[phase] && i < count[delayed]; i++) begin
      real lead = rise[delayed][i] - rise[phase][i];
      real lag = fall[delayed][i] - fall[phase][i];
      if (lead < TrailMin || lead > TrailMax)
        fail($sformatf("%s rises %.3f ns after %s at %.3f ns", name(delayed), lead, name(phase),
                       rise[phase][i]));
      if (fall[phase][i] < Open && fall[delayed][i] < Open && (lag < TrailMin || lag > TrailMax))
        fail($sformatf("%s falls %.3f ns after %s at %.3f ns", name(delayed), lag, name(phase),
                       fall[phase][i]));
      if ((fall[phase][i] < Open) != (fall[delayed][i] < Open))
        fail($sformatf("%s or %s does not fall after %.3f ns", name(phase), name(delayed),
                       rise[phase][i]));
    end
  endfunction

  // index of the pulse of k that holds the interval, or -1
  function automatic int holder(input int k, input real start, input real stop);
    for (int i = 0; i < count[k]; i++)
      if (rise[k][i] <= start && stop <= fall[k][i]) return i;
    return -1;
  endfunction

  function automatic real next_rise(input int k, input real start);
    real first = Open;
    for (int i = 0; i < count[k]; i++)
      if (rise[k][i] >= start && rise[k][i] < first) first = rise[k][i];
    return first;
  endfunction

  // R1 is the reset slot followed by ph1, R2 the one followed by ph2 (0 for neither)
  function automatic int slot_kind(input int index);
    real first = next_rise(Ph1, fall[Phr][index]);
    real second = next_rise(Ph2, fall[Phr][index]);
    if (first == Open && second == Open) return 0;
    return first < second ? 1 : 2;
  endfunction

  function automatic void check_slots();
    int first_slots = 0;
    for (int j = 0; j < count[Phr]; j++) begin
      real width = fall[Phr][j] - rise[Phr][j];
      int kind;
      int strobes = 0, sums = 0;
      if (fall[Phr][j] == Open) continue;
      if (width < ResetMin || width > ResetMax)
        fail($sformatf("reset slot at %.3f ns lasts %.3f ns", rise[Phr][j], width));
      kind = slot_kind(j);
      if (kind == 1) first_slots++;
      for (int k = Phs; k <= Phc; k++)
        for (int i = 0; i < count[k]; i++) begin
          if (rise[k][i] < fall[Phr][j] && rise[Phr][j] < fall[k][i]) begin
            if (kind == 2)
              fail($sformatf("%s is high in R2 at %.3f ns", name(k), rise[k][i]));
            else if (k == Phs) sums++;
            else strobes++;
          end
        end
      if (kind == 1 && (sums != 1 || strobes != 1))
        fail($sformatf("R1 at %.3f ns holds %0d phs and %0d phc pulses", rise[Phr][j], sums,
                       strobes));
    end
    if (first_slots < Cycles - 1) fail($sformatf("only %0d R1 slots", first_slots));

    for (int i = 0; i < count[Phs]; i++) begin
      int slot = holder(Phr, rise[Phs][i], fall[Phs][i]);
      if (slot < 0 || slot_kind(slot) != 1)
        fail($sformatf("phs at %.3f ns lies outside R1", rise[Phs][i]));
    end
    for (int i = 0; i < count[Phc]; i++) begin
      int sum = holder(Phs, rise[Phc][i], fall[Phc][i]);
      if (sum < 0 || rise[Phc][i] <= rise[Phs][sum] || fall[Phc][i] >= fall[Phs][sum])
        fail($sformatf("phc at %.3f ns does not lie strictly inside phs", rise[Phc][i]));
    end
  endfunction

  function automatic void check_dac();
    check_apart(Dacp, Dacn, 0.0);
    for (int k = Dacp; k <= Dacn; k++) begin
      if (count[k] == 0) fail($sformatf("%s never asserts", name(k)));
      for (int i = 0; i < count[k]; i++)
        if (holder(Ph1d, rise[k][i], fall[k][i]) < 0)
          fail($sformatf("%s at %.3f ns lies outside ph1d", name(k), rise[k][i]));
    end
  endfunction

  // early phases of integrator 1
  function automatic bit together(input real first, input real second);
    return first == second || (first < Open && second < Open && first - second <= 0.001
                               && second - first <= 0.001);
  endfunction

  // pulse of k that rises with the given time, or -1
  function automatic int rising_with(input int k, input real time_ns);
    for (int i = 0; i < count[k]; i++)
      if (together(rise[k][i], time_ns)) return i;
    return -1;
  endfunction

  // first reset slot that starts after the given time, or -1
  function automatic int slot_after(input real time_ns);
    for (int j = 0; j < count[Phr]; j++)
      if (rise[Phr][j] >= time_ns) return j;
    return -1;
  endfunction

  function automatic void check_pairs(input int early, input int phase);
    if (count[early] != count[phase])
      fail($sformatf("%0d pulses of %s against %0d of %s", count[early], name(early),
                     count[phase], name(phase)));
  endfunction

  function automatic void check_clear_of_second_slots(input int k);
    for (int j = 0; j < count[Phr]; j++)
      if (slot_kind(j) == 2)
        for (int i = 0; i < count[k]; i++)
          if (rise[k][i] < fall[Phr][j] && rise[Phr][j] < fall[k][i])
            fail($sformatf("%s is high in R2 at %.3f ns", name(k), rise[Phr][j]));
  endfunction

  // ph1e: from the start of R1 to the end of ph1
  function automatic void check_first_early();
    check_pairs(Ph1e, Ph1);
    for (int i = 0; i < count[Ph1e] && i < count[Ph1]; i++) begin
      int slot = rising_with(Phr, rise[Ph1e][i]);
      if (slot < 0 || slot_kind(slot) != 1)
        fail($sformatf("ph1e at %.3f ns does not rise with R1", rise[Ph1e][i]));
      if (holder(Ph1e, rise[Ph1][i], fall[Ph1][i]) != i || !together(fall[Ph1e][i], fall[Ph1][i]))
        fail($sformatf("ph1e at %.3f ns does not hold ph1 at %.3f ns and fall with it",
                       rise[Ph1e][i], rise[Ph1][i]));
    end
    check_clear_of_second_slots(Ph1e);
    check_apart(Ph1e, Ph2, MinGap);
  endfunction

  // ph2e: from the start of ph2 to the end of the next R1
  function automatic void check_second_early();
    check_pairs(Ph2e, Ph2);
    for (int i = 0; i < count[Ph2e] && i < count[Ph2]; i++) begin
      int slot = slot_after(rise[Ph2][i]);
      if (!together(rise[Ph2e][i], rise[Ph2][i]) || holder(Ph2e, rise[Ph2][i], fall[Ph2][i]) != i)
        fail($sformatf("ph2e at %.3f ns does not rise with ph2 and hold it", rise[Ph2e][i]));
      if (slot < 0 || fall[Phr][slot] == Open) begin
        if (fall[Ph2e][i] < Open)
          fail($sformatf("ph2e falls at %.3f ns before the next R1 ends", fall[Ph2e][i]));
        continue;
      end
      if (slot_kind(slot) != 1)
        fail($sformatf("the slot after ph2 at %.3f ns is not R1", rise[Ph2][i]));
      else if (holder(Ph2e, rise[Phr][slot], fall[Phr][slot]) != i
               || !together(fall[Ph2e][i], fall[Phr][slot]))
        fail($sformatf("ph2e at %.3f ns does not hold R1 at %.3f ns and fall with it",
                       rise[Ph2e][i], rise[Phr][slot]));
    end
    check_clear_of_second_slots(Ph2e);
    check_apart(Ph2e, Ph1, MinGap);
  endfunction

  // ph2de: from the start of ph2d over the next R1 to the start of ph1, clear of ph1d, dacp, dacn
  function automatic void check_delayed_early();
    check_pairs(Ph2de, Ph2d);
    for (int i = 0; i < count[Ph2de] && i < count[Ph2d]; i++) begin
      int slot = slot_after(rise[Ph2d][i]);
      if (!together(rise[Ph2de][i], rise[Ph2d][i])
          || holder(Ph2de, rise[Ph2d][i], fall[Ph2d][i]) != i)
        fail($sformatf("ph2de at %.3f ns does not rise with ph2d and hold it", rise[Ph2de][i]));
      if (i < count[Ph2e] && fall[Ph2de][i] < fall[Ph2e][i])
        fail($sformatf("ph2de falls at %.3f ns, before ph2e at %.3f ns", fall[Ph2de][i],
                       fall[Ph2e][i]));
      if (slot >= 0 && fall[Phr][slot] < Open
          && holder(Ph2de, rise[Phr][slot], fall[Phr][slot]) != i)
        fail($sformatf("ph2de at %.3f ns does not hold R1 at %.3f ns", rise[Ph2de][i],
                       rise[Phr][slot]));
    end
    check_clear_of_second_slots(Ph2de);
    check_apart(Ph2de, Ph1d, MinGap);
    check_apart(Ph2de, Dacp, MinGap);
    check_apart(Ph2de, Dacn, MinGap);
  endfunction

  // bitstream: dout moves only with a rising dclk, which comes with the end of ph1
  function automatic bit at_rise(input int k, input real time_ns, input real window);
    for (int i = 0; i < count[k]; i++)
      if (rise[k][i] <= time_ns + 0.001 && time_ns - window - 0.001 <= rise[k][i]) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit after_fall(input int k, input real time_ns, input real window);
    for (int i = 0; i < count[k]; i++)
      if (fall[k][i] <= time_ns + 0.001 && time_ns - window - 0.001 <= fall[k][i]) return 1'b1;
    return 1'b0;
  endfunction

  function automatic void check_bitstream();
    for (int i = 0; i < count[Dout]; i++) begin
      if (!at_rise(Dclk, rise[Dout][i], 0.0))
        fail($sformatf("dout rises at %.3f ns without dclk", rise[Dout][i]));
      if (fall[Dout][i] < Open && !at_rise(Dclk, fall[Dout][i], 0.0))
        fail($sformatf("dout falls at %.3f ns without dclk", fall[Dout][i]));
    end
    for (int i = 0; i < count[Dclk]; i++)
      if (!after_fall(Ph1, rise[Dclk][i], 1.0))
        fail($sformatf("dclk rises at %.3f ns away from the end of ph1", rise[Dclk][i]));
  endfunction

  // expected bit: cmp as it stood at the clock edge that raised dclk
  logic cmp_at_edge = 1'b0;
  int bits = 0, ones = 0;
  always @(posedge clk) cmp_at_edge <= cmp;
  always @(posedge dclk)
    if (armed) begin
      #0.01;
      bits++;
      ones += cmp_at_edge;
      if (dout !== cmp_at_edge)
        fail($sformatf("bit at %.3f ns is %b, cmp was %b", $realtime, dout, cmp_at_edge));
    end

  // chop and chop_en records
  localparam int MaxChanges = 1024;
  real chop_time [0:MaxChanges-1];
  logic chop_level [0:MaxChanges-1];
  int chop_changes = 0;
  real mode_time [0:MaxChanges-1];
  logic mode_level [0:MaxChanges-1];
  int mode_changes = 0;

  always @(chop)
    if (armed) begin
      if ($isunknown(chop)) fail($sformatf("chop is %b at %.3f ns", chop, $realtime));
      else if (chop_changes < MaxChanges) begin
        chop_time[chop_changes] = $realtime;
        chop_level[chop_changes] = chop;
        chop_changes++;
      end
    end

  always @(chop_en)
    if (armed && mode_changes < MaxChanges) begin
      mode_time[mode_changes] = $realtime;
      mode_level[mode_changes] = chop_en;
      mode_changes++;
    end

  // levels of chop_en and chop at a time, from their records
  function automatic logic mode_at(input real time_ns);
    logic level = 1'b1;
    for (int i = 0; i < mode_changes && mode_time[i] <= time_ns; i++) level = mode_level[i];
    return level;
  endfunction

  function automatic logic chop_at(input real time_ns);
    logic level = 1'b0;
    for (int i = 0; i < chop_changes && chop_time[i] <= time_ns; i++) level = chop_level[i];
    return level;
  endfunction

  // chop_en drops, each at one point of the cycle and in one chop state
  localparam int InP1 = 0, InP2 = 1, InR2 = 2, BeforeRelease = 3, AfterRelease = 4, Points = 5;
  localparam real InPhase = 600.0;
  localparam real InSecondSlot = 10.0;
  // The release is 20 cell delays into R1, about 11 ns at tt, and these straddle it
  localparam real EarlyInSlot = 9.0;
  localparam real LateInSlot = 13.0;
  localparam int Tries = 4;

  function automatic string point_name(input int point);
    case (point)
      InP1: return "P1";
      InP2: return "P2";
      InR2: return "R2";
      BeforeRelease: return "R1 before the release";
      default: return "R1 after the release";
    endcase
  endfunction

  task automatic wait_point(input int point);
    case (point)
      InP1: begin
        @(posedge ph1);
        #(InPhase);
      end
      InP2: begin
        @(posedge ph2);
        #(InPhase);
      end
      InR2: begin
        @(negedge ph1);
        @(posedge phr);
        #(InSecondSlot);
      end
      BeforeRelease: begin
        @(posedge phs);
        #(EarlyInSlot);
      end
      default: begin
        @(posedge phs);
        #(LateInSlot);
      end
    endcase
  endtask

  int drops = 0;

  task automatic drop_chop_en(input int point, input logic state);
    for (int attempt = 0; attempt < Tries; attempt++) begin
      wait_point(point);
      if (chop === state) begin
        chop_en = 1'b0;
        repeat (2) @(posedge phs);
        wait_point(point);
        chop_en = 1'b1;
        repeat (2) @(posedge phs);
        drops++;
        return;
      end
    end
    fail($sformatf("chop never %b in %s to drop chop_en", state, point_name(point)));
  endtask

  initial begin
    #(Release);
    repeat (3) @(posedge phs);
    for (int point = 0; point < Points; point++)
      for (int state = 0; state < 2; state++) drop_chop_en(point, 1'(state));
  end

  // chop against R1, and against a register that takes chop_en at the release
  function automatic void check_chop();
    real release_offset = Open;
    logic state = 1'b0;
    int slots = 0, toggles = 0, holds = 0;

    for (int i = 0; i < chop_changes; i++) begin
      int slot = holder(Phr, chop_time[i], chop_time[i]);
      if (slot < 0 || slot_kind(slot) != 1) begin
        fail($sformatf("chop changes outside R1 at %.3f ns", chop_time[i]));
        continue;
      end
      if (chop_time[i] - rise[Phr][slot] < ChopAfterStart)
        fail($sformatf("chop changes %.3f ns after R1 starts at %.3f ns",
                       chop_time[i] - rise[Phr][slot], rise[Phr][slot]));
      if (fall[Phr][slot] - chop_time[i] < ChopBeforeEnd)
        fail($sformatf("chop changes %.3f ns before R1 ends at %.3f ns",
                       fall[Phr][slot] - chop_time[i], fall[Phr][slot]));
      if (release_offset == Open) release_offset = chop_time[i] - rise[Phr][slot];
      else if (chop_time[i] - rise[Phr][slot] > release_offset + ChopSpread
               || chop_time[i] - rise[Phr][slot] < release_offset - ChopSpread)
        fail($sformatf("chop changes %.3f ns into R1 at %.3f ns, against %.3f ns before",
                       chop_time[i] - rise[Phr][slot], chop_time[i], release_offset));
    end
    if (release_offset == Open) begin
      fail("chop never changes inside R1");
      return;
    end

    for (int j = 0; j < count[Phr]; j++) begin
      real release_time = rise[Phr][j] + release_offset;
      logic enabled, expected, final_level;
      int changes = 0;
      if (fall[Phr][j] == Open || slot_kind(j) != 1) continue;
      for (int i = 0; i < mode_changes; i++)
        if (mode_time[i] > release_time - ChopAmbiguity
            && mode_time[i] < release_time + ChopAmbiguity)
          fail($sformatf("chop_en changes at %.3f ns, too close to the release at %.3f ns",
                         mode_time[i], release_time));
      enabled = mode_at(release_time);
      expected = enabled ? !state : 1'b0;
      for (int i = 0; i < chop_changes; i++)
        if (rise[Phr][j] <= chop_time[i] && chop_time[i] <= fall[Phr][j]) changes++;
      final_level = chop_at(fall[Phr][j]);
      if (changes != (expected != state) || final_level !== expected)
        fail($sformatf("chop changes %0d times in R1 at %.3f ns and ends at %b, not %b",
                       changes, rise[Phr][j], final_level, expected));
      slots++;
      if (enabled) toggles++;
      else holds++;
      state = expected;
    end
    if (slots < Cycles - 1 || toggles < Cycles / 2 || holds < 2 * Points)
      fail($sformatf("chop judged in %0d R1 slots, %0d with chop_en high and %0d low", slots,
                     toggles, holds));
    if (drops != 2 * Points)
      fail($sformatf("chop_en dropped %0d times, not %0d", drops, 2 * Points));
  endfunction

  // Reset is asserted from the unknown power-up level, so that the asynchronous resets see an edge
  initial begin
    #1.0;
    rst_n = 1'b0;
    #(Release - $realtime);
    rst_n = 1'b1;
    armed = 1'b1;
    if (chop !== 1'b0) fail($sformatf("chop is %b at the release of reset", chop));
    #(2 * Cycles * Period + 900.0);
    armed = 1'b0;

    check_apart(Ph1, Ph2, MinGap);
    check_apart(Ph1, Phr, MinGap);
    check_apart(Ph2, Phr, MinGap);
    check_trail(Ph1, Ph1d);
    check_trail(Ph2, Ph2d);
    check_slots();
    check_dac();
    check_first_early();
    check_second_early();
    check_delayed_early();
    check_bitstream();
    check_chop();

    for (int k = 0; k < Outputs; k++)
      if (k != Dacp && k != Dacn && k != Dout && count[k] < Cycles - 1)
        fail($sformatf("%s pulses %0d times in %0d cycles", name(k), count[k], Cycles));
    if (bits < Cycles - 1 || ones == 0 || ones == bits)
      fail($sformatf("%0d bits checked, %0d of them ones", bits, ones));

    if (failures > MaxMessages)
      $fdisplay(32'h8000_0002, "phasegen_tb: %0d more failures", failures - MaxMessages);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
