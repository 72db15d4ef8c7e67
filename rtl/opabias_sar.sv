// opabias_sar: successive-approximation trim search of the opabias current reference.
//
// One clock (5 MHz, 200 ns a cycle), asynchronous active-low reset, no other state.
// The search follows the architecture, Calibration sequence; the HALF and start-code
// choices come from the design review (D4, D6), RANGE from D1.
//
// Timing, counted in rising clock edges. E1 is the first rising edge of clk after rst_n
// rises; Ek is the k-th. Cycle c is the clock period from E(c+1) to E(c+2), so cycle 0
// starts at E1 and every event below lies on E1 + n x 200 ns.
//
//   rst_n low (asynchronous)  code = 64, half = 0, cmp_clk = 0, done = 0, range = 0.
//   E1                        run rises; no output changes. Only the run flop samples
//                             a value that differs from its reset value at E1, so a
//                             release close to E1 cannot upset the code or the counter
//                             (run has a whole cycle to resolve).
//   cycles 0 to 15            wait, code held at 64 (the MSB trial, D6): 3.2 us, for the
//                             reference to settle to 0.1 % (t_settle_us of the startup
//                             bench, about 3 us for the redesigned reference).
//   bit b = 6 down to 0, i = 6 - b, s = 16 + 17 i (its cycle 0):
//     E(s+1)                  cycle 0: the trial bit b is set (bit 6 already is).
//     cycles s to s+15        settle (16 cycles, 3.2 us: 6.2 time constants of the
//                             REXT pin, so the largest step, 32 LSB, leaves under
//                             0.07 LSB at the strobe; 14 cycles left 0.14 to 0.16 LSB).
//     E(s+17)                 cmp_clk rises (cycle 16, the strobe): the comparator
//                             decides within 70 ns and its SR latch holds the answer
//                             on cmp.
//     E(s+18)                 cmp_clk falls and cmp is taken: bit b is kept when
//                             cmp = 0 (REXT below VREF: current too low) and dropped
//                             when cmp = 1. The same edge sets the next trial bit, so
//                             the code changes once a bit, at cycle 0.
//   E136 (cycle 135,          bit 0 is decided; done and half rise (HALF off during the
//   E1 + 27.0 us)             search, on after: D4); range rises with them when the
//                             final code is 0 or 127. The code, half, done and range
//                             then hold, cmp_clk stays low, cmp is ignored, until the
//                             next reset.
//
// rst_n comes from the chip's power-on reset, and its release has a window. Its early end
// is VDD reaching 1.3 V on its rising ramp: released as early as VDD at 1.2 V on the 100 us
// ramp, the search still ended at the code of a release at t0 at the five corners (design
// run; at 1.1 V two corners ended one or two codes off), and the cal bench holds the
// trimmed current and time at a release at 1.3 V. Its late end is 10.9 us after t0 (t0:
// VDD first at 1.62 V). DONE comes 135 cycles after the first rising clock edge after the
// release; released just after an edge, that edge is a whole cycle later, so DONE comes
// at most 136 cycles after the release: at t0 + 10.9 + 136 x 0.2 = t0 + 38.1 us with the
// 5 MHz clock and at t0 + 10.9 + 136 x 0.2105 = t0 + 39.53 us with a 4.75 MHz clock,
// inside the 40 us of the calibration row at any clock phase: the clock may be up to 5 %
// slow. The cal bench is run at both ends of the window, the late end at that worst phase
// and with the 4.75 MHz clock, for both supply ramps (second review, case 2; review of
// the first landing, R4; review of the finished specification, F4).
//
// cmp needs no synchroniser: it is the output of the comparator's SR latch, which changes
// only while cmp_clk is high (cycle 16), within 70 ns of its rising edge for 1 mV of
// overdrive at every corner (row cmp_decision bounds it at 200 ns), and holds through
// precharge, so it has settled well before E(s+18), where it is sampled as cmp_clk falls.

module opabias_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,      // 1 when REXT is above VREF (current too high)
    output logic [6:0] code,     // DAC trim code, D6 is the MSB
    output logic       half,     // half-LSB unit, on with done
    output logic       cmp_clk,  // comparator strobe: high evaluates, low precharges
    output logic       done,     // calibration finished, code held
    output logic       range     // final code at 0 or 127: the trim ran out of range
);

  localparam logic [7:0] WaitCycles = 8'd16;   // 3.2 us at 5 MHz
  localparam logic [4:0] StrobePhase = 5'd16;  // cycle 16 of each bit
  localparam logic [4:0] DecidePhase = 5'd16;  // cycle 16 of each bit: a bit is 17 cycles
  localparam logic [7:0] EndCycle = 8'd135;    // 16 + 7 x 17

  logic       run;      // set at E1: the count starts
  logic [7:0] cnt;      // in cycle c, cnt = c (saturates at 135 with done)
  logic [4:0] phase;    // cycle within the bit under test, 0 .. 16 (0 in the wait)
  logic [2:0] bit_idx;  // bit under test, 6 .. 0 (6 in the wait)

  logic [7:0] cnt_nx;
  logic [4:0] phase_nx;
  logic [2:0] bit_nx;
  logic       in_bits;      // this cycle lies in the bit windows, 16 to 134
  logic       in_bits_nx;   // and the next one
  logic       decide;       // this edge ends cycle 16 of a bit
  logic [6:0] bit_mask;     // one-hot of bit_idx
  logic [6:0] code_nx;
  logic       last_bit;

  // Cycles 16..32 test bit 6, 33..49 bit 5, ..., 118..134 bit 0: phase counts a bit's
  // cycles and bit_idx steps down at each bit's last cycle. Outside the bit windows (the
  // wait, and cnt = 135 after done) decide is low.
  always_comb begin
    cnt_nx     = (run && !done) ? cnt + 8'd1 : cnt;
    in_bits    = (cnt >= WaitCycles) && (cnt < EndCycle);
    in_bits_nx = (cnt_nx >= WaitCycles) && (cnt_nx < EndCycle);
    decide     = run && !done && in_bits && (phase == DecidePhase);
    phase_nx   = !(run && !done && in_bits) ? phase
                 : (phase == DecidePhase) ? 5'd0 : phase + 5'd1;
    bit_nx     = decide ? bit_idx - 3'd1 : bit_idx;
    bit_mask   = 7'(8'd1 << bit_idx);
    last_bit   = (bit_idx == 3'd0);
    code_nx    = code;
    if (decide) begin
      if (cmp) code_nx = code_nx & ~bit_mask;          // drop: current too high
      if (!last_bit) code_nx = code_nx | (bit_mask >> 1);  // next trial bit
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run     <= 1'b0;
      cnt     <= 8'd0;
      phase   <= 5'd0;
      bit_idx <= 3'd6;
      code    <= 7'd64;
      half    <= 1'b0;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
      range   <= 1'b0;
    end else begin
      run     <= 1'b1;
      cnt     <= cnt_nx;
      phase   <= phase_nx;
      bit_idx <= bit_nx;
      code    <= code_nx;
      cmp_clk <= in_bits_nx && (phase_nx == StrobePhase) && !done;
      if (decide && last_bit) begin
        done  <= 1'b1;
        half  <= 1'b1;
        range <= (code_nx == 7'd0) || (code_nx == 7'd127);
      end
    end
  end

endmodule
