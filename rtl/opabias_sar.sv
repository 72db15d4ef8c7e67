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
//   cycles 0 to 31            wait, code held at 64 (the MSB trial, D6): 6.4 us.
//   bit b = 6 down to 0, i = 6 - b, s = 32 + 16 i (its cycle 0):
//     E(s+1)                  cycle 0: the trial bit b is set (bit 6 already is).
//     cycles s to s+13        settle (14 cycles, 2.8 us).
//     E(s+15)                 cmp_clk rises (cycle 14, the strobe) ...
//     E(s+16)                 ... and falls: it is high for that one whole cycle.
//     cycle s+15              the comparator's SR latch holds its answer on cmp.
//     E(s+17)                 cmp, as held through cycle 15, is taken: bit b is kept
//                             when cmp = 0 (REXT below VREF: current too low) and
//                             dropped when cmp = 1. The same edge sets the next trial
//                             bit, so the code changes once a bit, at cycle 0.
//   E145 (cycle 144,          bit 0 is decided; done and half rise (HALF off during the
//   E1 + 28.8 us)             search, on after: D4); range rises with them when the
//                             final code is 0 or 127. The code, half, done and range
//                             then hold, cmp_clk stays low, cmp is ignored, until the
//                             next reset.
//
// rst_n comes from the chip's power-on reset, and its release has a window: no earlier
// than VDD first reaching 1.62 V (t0; before that the trim path can be starved and a
// kept bit cannot be undone) and no later than 10.9 us after t0. DONE comes 144 cycles
// after the first rising clock edge after the release; released just after an edge, that
// edge is a whole cycle (0.2 us) later, so the late end leaves DONE at t0 + 39.9 us at any
// clock phase, inside the 40 us of the calibration row. The cal bench is run at both ends
// of the window, the late end at that worst phase, for both supply ramps (second review,
// case 2; review of the first landing, R4).
//
// cmp needs no synchroniser: it is the output of the comparator's SR latch, which changes
// only while cmp_clk is high (cycle 14) and holds through precharge, so it is stable for
// the whole of cycle 15 and at E(s+17), where it is sampled.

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

  localparam logic [7:0] WaitCycles = 8'd32;   // 6.4 us at 5 MHz
  localparam logic [3:0] StrobePhase = 4'd14;  // cycle 14 of each bit
  localparam logic [3:0] DecidePhase = 4'd15;  // cycle 15 of each bit
  localparam logic [7:0] EndCycle = 8'd144;    // 32 + 7 x 16

  logic       run;      // set at E1: the count starts
  logic [7:0] cnt;      // in cycle c, cnt = c (saturates at 144 with done)

  logic [7:0] cnt_nx;
  logic       in_bits_nx;   // next cycle lies in the bit windows, 32 to 143
  logic       decide;       // this edge ends cycle 15 of a bit
  logic [2:0] bit_idx;      // bit under test in the current cycle: 6 .. 0
  logic [6:0] bit_mask;     // one-hot of bit_idx
  logic [6:0] code_nx;
  logic       last_bit;

  // Current bit: cycles 32..47 test bit 6, ..., 128..143 test bit 0. With 32 = 2 x 16,
  // cnt[7:4] runs 2..8 and the bit is 8 - cnt[7:4]; the phase in the bit is cnt[3:0].
  always_comb begin
    cnt_nx     = (run && !done) ? cnt + 8'd1 : cnt;
    in_bits_nx = (cnt_nx >= WaitCycles) && (cnt_nx < EndCycle);
    bit_idx    = 3'(4'd8 - cnt[7:4]);
    bit_mask   = 7'(8'd1 << bit_idx);
    last_bit   = (bit_idx == 3'd0);
    decide     = run && !done && (cnt >= WaitCycles) && (cnt < EndCycle)
                 && (cnt[3:0] == DecidePhase);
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
      code    <= 7'd64;
      half    <= 1'b0;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
      range   <= 1'b0;
    end else begin
      run     <= 1'b1;
      cnt     <= cnt_nx;
      code    <= code_nx;
      cmp_clk <= in_bits_nx && (cnt_nx[3:0] == StrobePhase) && !done;
      if (decide && last_bit) begin
        done  <= 1'b1;
        half  <= 1'b1;
        range <= (code_nx == 7'd0) || (code_nx == 7'd127);
      end
    end
  end

endmodule
