// tb_opabias_sar: RTL bench of the SAR trim search (rtl/opabias_sar.sv).
//
// A behavioural DAC and comparator close the loop: cmp = 1 when code + half/2 > T (in
// LSB), evaluated like the real StrongARM and SR latch, 30 ns into the strobe, and held
// through precharge. Each run releases the reset at a different clock phase and checks,
// in every cycle, the code, cmp_clk, done, half and range against the calibration
// sequence of the architecture (code 64 through the wait, cycles 0 to 15; cmp_clk in
// cycle 14 of each bit, decision taken in cycle 15, DONE from cycle 128, i.e. 128 cycles
// after E1, the first rising edge after the release), then 200 more cycles with cmp
// toggling, in which nothing may move. The cycle counts are tests/rtl/sar_dut.svh's
// (SarWait, SarBitCycles, SarStrobe, SarDecide, SarDone).
//
// Runs: every target T = k + 0.25, k + 0.5, k + 0.75 (k = 0 .. 127) and edge targets;
// a comparator stuck high and stuck low (codes 0 and 127 with RANGE); a comparator that
// is right only in cycle 15 of each bit (pins the sampling instant); resets in the
// middle of the search, in a strobe and after DONE, each followed by a full run.
// D4: with HALF applied, code + 1/2 - T lies in [-1/2, +1/2) for T in (0, 128) off the
// code grid (a target exactly on a code ties to keep, +1/2, by the comparator's rule).
//
// Output: one line for each failed check, then "failures = N" and "P passed, F failed".

`timescale 1ns / 1ps

module tb_opabias_sar;

  localparam int Period = 200;       // ns, 5 MHz
  localparam int HoldCycles = 200;   // after DONE

  typedef enum int {LATCH, HIGH, LOW, WINDOW} cmp_mode_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;

  `include "sar_dut.svh"

  localparam int LastCycle = SarDone + HoldCycles;

  always #(Period / 2) clk = ~clk;   // rising edges at 100 + k x 200 ns

  // ---- behavioural comparator ------------------------------------------------------
  real       thr = 0.0;         // target T in LSB
  cmp_mode_t mode = LATCH;
  bit        toggling = 1'b0;   // after DONE: cmp toggles once a cycle
  int        cyc = -1;          // cycle number, 0 from E1 (kept by the run task)

  function automatic logic decide_at(input logic [6:0] c, input logic h);
    return (real'(c) + 0.5 * real'(h)) > thr;
  endfunction

  // LATCH: the latch resolves 30 ns into the strobe and holds until the next one.
  always @(posedge cmp_clk) begin
    #30;
    if (!toggling && cmp_clk && (mode == LATCH)) cmp = decide_at(code, half);
  end

  // WINDOW: right from 20 ns into cycle 15 (SarDecide) of a bit to 20 ns into the next
  // cycle, inverted at all other times: only a decision taken at the edge that ends
  // cycle 15 can be right.
  always @(posedge clk) begin
    #20;
    if (!toggling && mode == WINDOW) begin
      if (cyc >= SarWait && cyc < SarDone && ((cyc - SarWait) % SarBitCycles) == SarDecide)
        cmp = decide_at(code, half);
      else cmp = !decide_at(code, half);
    end
  end

  // Stuck comparators, and the toggling input after DONE.
  always @(posedge clk) begin
    #37;
    if (toggling) cmp = !cmp;
    else if (mode == HIGH) cmp = 1'b1;
    else if (mode == LOW) cmp = 1'b0;
  end

  // ---- bookkeeping -------------------------------------------------------------------
  int n_pass = 0;
  int n_fail = 0;

  function automatic string mode_name(input cmp_mode_t m);
    case (m)
      LATCH:   return "latch";
      HIGH:    return "stuck-high";
      LOW:     return "stuck-low";
      default: return "window";
    endcase
  endfunction

  task automatic check(input bit ok, input string what, input string detail);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s: T = %0.3f, comparator %s: %s", what, thr, mode_name(mode), detail);
    end
  endtask

  // Expected trial codes of the search: trial[b] is the code while bit b is tested.
  logic [6:0] exp_trial[7];
  logic [6:0] exp_final;

  function automatic bit keep_bit(input logic [6:0] trial);
    case (mode)
      HIGH:    return 1'b0;
      LOW:     return 1'b1;
      default: return !((real'(trial)) > thr);  // cmp = 0: REXT below VREF, keep
    endcase
  endfunction

  task automatic plan_search();
    logic [6:0] c;
    c = 7'd64;
    for (int b = 6; b >= 0; b--) begin
      exp_trial[b] = c;
      if (!keep_bit(c)) c[b] = 1'b0;
      if (b > 0) c[b-1] = 1'b1;
    end
    exp_final = c;
  endtask

  // The code the search must end at, by the threshold alone (not by the bit rule).
  function automatic int final_by_target();
    int k;
    if (mode == HIGH) return 0;
    if (mode == LOW) return 127;
    if (thr < 0.0) return 0;
    if (thr >= 127.0) return 127;
    k = $rtoi(thr);          // floor for thr >= 0
    return k;
  endfunction

  // Expected outputs in cycle c (c = -1: before E1, reset values).
  function automatic logic [6:0] exp_code(input int c);
    if (c < SarWait) return 7'd64;
    if (c >= SarDone) return exp_final;
    return exp_trial[6 - (c - SarWait) / SarBitCycles];
  endfunction

  function automatic logic exp_strobe(input int c);
    return (c >= SarWait) && (c < SarDone) && (((c - SarWait) % SarBitCycles) == SarStrobe);
  endfunction

  // ---- one run -----------------------------------------------------------------------
  // Holds the reset for 3 cycles (checking the reset values), releases it phase_ns
  // before a rising edge, and checks every cycle to LastCycle. With reset_at >= 0 it
  // asserts the reset 100 ns into cycle reset_at, checks that every output returns to
  // its reset value at once (asynchronously), and stops there.
  task automatic run(input real t, input cmp_mode_t m, input int phase_ns, input int reset_at);
    bit ok_reset, ok_code, ok_strobe, ok_done, ok_half, ok_range, ok_hold, ok_mid;
    string d_code, d_strobe, d_done, d_half, d_range, d_hold, d_reset, d_mid;
    logic [6:0] held_code;
    int last;

    thr = t;
    mode = m;
    toggling = 1'b0;
    cyc = -1;
    plan_search();
    ok_reset = 1; ok_code = 1; ok_strobe = 1; ok_done = 1; ok_half = 1; ok_range = 1;
    ok_hold = 1; ok_mid = 1;
    d_code = ""; d_strobe = ""; d_done = ""; d_half = ""; d_range = ""; d_hold = "";
    d_reset = ""; d_mid = "";
    last = (reset_at >= 0) ? reset_at : LastCycle;

    // reset: asserted (or kept) for three cycles, checked in each
    rst_n = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #50;
      if (!(code === 7'd64 && half === 1'b0 && cmp_clk === 1'b0 && done === 1'b0
            && range === 1'b0)) begin
        ok_reset = 0;
        d_reset = $sformatf("in reset: code %0d half %b cmp_clk %b done %b range %b",
                            code, half, cmp_clk, done, range);
      end
    end
    // release phase_ns before a rising edge: E1 follows phase_ns later
    @(posedge clk);
    #(Period - phase_ns);
    rst_n = 1'b1;

    for (int c = 0; c <= last; c++) begin
      @(posedge clk);
      cyc = c;
      if (c == SarDone + 1) toggling = 1'b1;   // DONE stands from cycle SarDone: toggle
                                               // from the cycle after
      for (int s = 0; s < 3; s++) begin
        // look at 5 ns, 100 ns and 190 ns into each cycle
        #((s == 0) ? 5 : (s == 1) ? 95 : 90);
        if (reset_at == c && s == 1) begin
          rst_n = 1'b0;
          #1;
          if (!(code === 7'd64 && half === 1'b0 && cmp_clk === 1'b0 && done === 1'b0
                && range === 1'b0)) begin
            ok_mid = 0;
            d_mid = $sformatf("reset in cycle %0d: code %0d half %b cmp_clk %b done %b range %b",
                              c, code, half, cmp_clk, done, range);
          end
          break;
        end
        if (ok_code && code !== exp_code(c)) begin
          ok_code = 0;
          d_code = $sformatf("cycle %0d: code %0d, expected %0d", c, code, exp_code(c));
        end
        if (ok_strobe && cmp_clk !== exp_strobe(c)) begin
          ok_strobe = 0;
          d_strobe = $sformatf("cycle %0d: cmp_clk %b, expected %b", c, cmp_clk, exp_strobe(c));
        end
        if (ok_done && done !== (c >= SarDone)) begin
          ok_done = 0;
          d_done = $sformatf("cycle %0d: done %b, expected %b", c, done, c >= SarDone);
        end
        if (ok_half && half !== (c >= SarDone)) begin
          ok_half = 0;
          d_half = $sformatf("cycle %0d: half %b, expected %b", c, half, c >= SarDone);
        end
        if (ok_range
            && range !== ((c >= SarDone) && (exp_final == 7'd0 || exp_final == 7'd127))) begin
          ok_range = 0;
          d_range = $sformatf("cycle %0d: range %b with final code %0d", c, range, exp_final);
        end
        if (c == SarDone && s == 0) held_code = code;
        if (c > SarDone && ok_hold && (code !== held_code || done !== 1'b1 || half !== 1'b1
                                    || cmp_clk !== 1'b0)) begin
          ok_hold = 0;
          d_hold = $sformatf("cycle %0d after DONE: code %0d (held %0d) done %b half %b cmp_clk %b",
                             c, code, held_code, done, half, cmp_clk);
        end
      end
      if (reset_at == c) break;
    end
    toggling = 1'b0;

    check(ok_reset, "reset values", d_reset);
    if (reset_at >= 0) begin
      check(ok_mid, "asynchronous reset", d_mid);
      // the part of the run before the reset is still checked
      check(ok_code, "code sequence before reset", d_code);
      check(ok_strobe, "strobe timing before reset", d_strobe);
      return;
    end
    check(ok_code, "code sequence", d_code);
    check(ok_strobe, "strobe timing (cycle 14 of each bit)", d_strobe);
    check(ok_done, $sformatf("done at cycle %0d", SarDone), d_done);
    check(ok_half, "half with done", d_half);
    check(ok_range, "range", d_range);
    check(ok_hold, "code held after done (cmp toggling)", d_hold);
    check(code === 7'(final_by_target()), "final code",
          $sformatf("code %0d, expected %0d", code, final_by_target()));
    if (mode == HIGH || mode == LOW)
      check(range === 1'b1, "range with a stuck comparator",
            $sformatf("code %0d range %b", code, range));
    // D4: the held current is centred by HALF, for every target inside the DAC's reach
    if ((mode == LATCH || mode == WINDOW) && thr > 0.0 && thr < 128.0) begin
      real err;
      err = real'(code) + 0.5 * real'(half) - thr;
      check(err >= -0.5 && err < 0.5, "D4 error in [-1/2, +1/2) LSB",
            $sformatf("code %0d half %b: error %0.3f LSB", code, half, err));
    end
  endtask

  // ---- the runs ----------------------------------------------------------------------
  int  n_run = 0;

  function automatic int next_phase();
    n_run++;
    return 1 + (n_run * 37) % 199;   // release 1 .. 199 ns before E1
  endfunction

  initial begin
    real edge_t[9];
    real mid_t[3];
    int  mid_c[8];
    int  watchdog_cycles;

    // every code, three targets each
    for (int k = 0; k < 128; k++) begin
      run(k + 0.25, LATCH, next_phase(), -1);
      run(k + 0.5, LATCH, next_phase(), -1);
      run(k + 0.75, LATCH, next_phase(), -1);
    end
    // edge targets: below the range, just inside each end, at and past the top
    edge_t = '{-5.0, -0.25, 0.001, 0.999, 126.001, 126.999, 127.999, 128.0, 300.0};
    foreach (edge_t[i]) run(edge_t[i], LATCH, next_phase(), -1);
    // stuck comparators: code 0 and 127, both with RANGE
    run(45.3, HIGH, next_phase(), -1);
    run(45.3, LOW, next_phase(), -1);
    // sampling instant: a comparator right only in cycle 15
    foreach (edge_t[i]) run(edge_t[i], WINDOW, next_phase(), -1);
    for (int k = 0; k < 128; k += 9) run(k + 0.5, WINDOW, next_phase(), -1);
    // resets in the wait, in the search, in a strobe, at the last decision, after DONE;
    // each followed by a whole run that must be clean. Cycles: the first and a middle one
    // of the wait; bit 6's settling, strobe and decision; bit 3's decision; bit 0's
    // decision (the last); 56 cycles after DONE.
    mid_t = '{45.3, 100.75, 3.25};
    mid_c = '{0, SarWait / 2, SarWait + 8, SarWait + SarStrobe, SarWait + SarDecide,
              SarWait + 3 * SarBitCycles + SarDecide, SarDone - 1, SarDone + 56};
    foreach (mid_t[i])
      foreach (mid_c[j]) begin
        run(mid_t[i], LATCH, next_phase(), mid_c[j]);
        run(mid_t[i], LATCH, next_phase(), -1);
      end
    // release on the very edge's neighbourhood: 1 ns and 199 ns before E1
    run(77.25, LATCH, 1, -1);
    run(77.25, LATCH, 199, -1);

    $display("runs = %0d", n_run);
    $display("failures = %0d", n_fail);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

endmodule
