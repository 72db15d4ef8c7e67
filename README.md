# opabias

A self-calibrating 10 uA current reference with a fast column-bias buffer, for the
column readout of a CMOS image sensor on SKY130 (1.8 V devices). At power-up a SAR
trims a beta-multiplier reference through a 7-bit PMOS current DAC until the current it
delivers into an external 100 kOhm REXT makes 1.0 V against a reference; the trimmed
current then biases eight cascoded column sinks through a unity-gain two-stage OTA
(Miller compensation through a cascode) that holds their gate line against comparator
kickback. The loop trims what the columns get: the REXT current is a mirrored copy of a
replica sink on the buffered line.

## Block diagram

```
 VDD ──┬──────────────┬──────────────────────────────────────────────────────┐
       │              │                                                      │
 ┌─────┴──────┐ VBP ┌─┴────────────┐ ITRIM ┌──────────────────────────────────┴──┐
 │opabias_ref ├────►│ opabias_dac  ├──────►│ opabias_sinks                       │
 │beta mult.  │     │ 7-bit PMOS   │       │  master diode ──VBNM──┐             │
 │+ start-up  │     │ current-steer│       │                       │             │
 └────────────┘     └──▲─────▲─────┘       │  VBN line 2 pF ◄──────┼──┐  VCN line│
   (opabias_core: ref + DAC)               │   ├─ 8 column sinks ─► COL0..COL7  │
                       │D[6:0]│HALF        │   └─ replica sink ─► PMOS mirror ─┼─► REXT
                       │      │            └───────────────────────┼──┼────────┘  (100k ∥ 5 pF)
 CLK 5 MHz ──►┌────────┴──────┴┐ CMP_CLK  ┌──────────────┐  ┌──────▼──┴───┐        │
 RST_N ──────►│ opabias_sar    ├─────────►│ opabias_cmp  │  │ opabias_buf │        │
 DONE, RANGE ◄┤ SystemVerilog  │◄─────────┤ StrongARM,   │  │ Miller OTA, │        │
              │ (d_cosim)      │ CMP_OUT  │ sampled gates│  │ unity gain  │        │
              └────────────────┘          └──▲────────▲──┘  └─────────────┘        │
                           VREF 1.0 V ─ RC ──┘INN     └INP ◄────────────────────────┘
```

## Results

Figures from `signoff run signoff/opabias.toml` on 2026-12-25 (verdict SIGNOFF OPEN:
the two model rows are pending, the model is not built yet). Every transistor figure is
on the schematic netlists; no layout is drawn or extracted yet. "Five corners" are the
specification's signoff corners tt, ss_cold, ss_hot, ff_cold and ff_hot; the
calibration rows run both supply ramps (1 us and 100 us) at each.

| row | limit | result | where |
|---|---|---|---|
| trimmed_current (current into REXT after trim) | 9.6 to 10.4 uA | 9.983 uA at tt; 9.975 to 10.037 uA | five corners, both ramps, RST_N at t0 |
| trimmed_current_2pct (stretch) | 9.8 to 10.2 uA | met, 9.975 to 10.037 uA | as above |
| calibration_time | at most 40 us | 28.80 to 28.99 us | five corners, both ramps |
| trimmed_current_late_release | 9.6 to 10.4 uA | 9.975 to 10.037 uA | RST_N at t0 + 11 us, five corners, both ramps |
| calibration_time_late_release | at most 40 us | 39.80 to 39.99 us | as above |
| supply_current | at most 400 uA | 212.3 uA | tt, after calibration, columns excluded |
| trimmed_sigma | at most 0.015 | 0.0025 (mean 9.995 uA, codes 39 to 50) | tt, 30 fixed mismatch seeds, trim bench |
| kickback_settling / kickback_50ns (stretch) | at most 100 / 50 ns | 0 ns (the line stays within 2 mV: peak 0.54 to 0.63 mV) | five corners, VBP from opabias_ref |
| phase_margin | at least 55 deg | 67.1 (ff_hot) to 75.1 deg (ss_cold) | five corners, VBP from opabias_ref |
| startup_time | at most 5 us (extracted core) | 0.73 us at ss_cold, 1 us ramp, on the schematic | five corners, both ramps |
| model_current, model_code | 1 %, 1 code | not measured: the model is not built (pending) | |
| strobe_residue (project row, D6) | at most 0.15 LSB | 0.060 to 0.139 LSB | five corners, both ramps |
| cmp_pin_vs_ideal (project row, D3) | at most 0.5 mV | 0.0001 to 0.056 mV | five corners |
| cmp_offset_sigma (project row) | sigma at most 1.5 mV | 1.13 mV | tt, the trim bench's 30 samples, INP through the pin |
| cmp_decision (project row) | at most 200 ns | 37 to 68 ns | five corners, 1 mV overdrive |
| dac_half / dac_drift (project rows, D4, D5) | 0.4 to 0.6 LSB / within 0.1 % | 0.467 to 0.480 LSB / 0.038 to 0.098 % | five corners |
| column_compliance (project row, D8) | at most 0.45 V | 0.218 to 0.287 V | five corners |
| ref_weak_inversion (project row, D1) | at most 0.1 | 0.060 to 0.088 | five corners |
| ref_startup_off (project row) | at most 100 nA | 0.13 to 35.6 nA | five corners |
| rtl_failures (project row, RTL bench) | 0 | 0 | 128 thresholds, reset, open and shorted REXT |

The whole table of rows, with each corner's worst, is `build/signoff/opabias/spec/table.md`
after a run; `signoff/pending` lists what is not met or not built yet.

## Set-up

Two commands, from the project's root:

    make sim     # the calibration at the typical corner: whole circuit, SAR in d_cosim,
                 # both supply ramps; prints irext_ua (the trimmed current), code, t_cal_us
    make test    # RTL lint and RTL bench, then
                 # signoff run signoff/opabias.toml, then the pending list

CI (`.ci/run`) makes a Python virtual environment from `requirements.txt` and runs
`make test`.

Tools the project needs, all on its machine: **signoff** (the project's sign-off
command, `signoff help`), ngspice 45 with vlnggen, Verilator, g++, Icarus Verilog,
Yosys and python3. signoff's last line is its verdict: only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that every item that failed is on the pending list
(`signoff/pending`), which `make test` prints after the run; SIGNOFF FAIL or ERROR stops
`make test`.

## Ports

The IP's top is `opabias_analog` (analog) with `opabias_sar` (logic).

| block | ports |
|---|---|
| `opabias_analog` | VDD VSS REXT VREF CMP_CLK D0..D6 HALF CMP_OUT COL0..COL7 |
| `opabias_sar` | clk rst_n cmp → code[6:0] half cmp_clk done range |

- REXT: 100 kOhm ±0.1% to VSS, with up to 5 pF of pin capacitance. VREF: 1.0 V.
- CLK: 5 MHz. The search takes 144 cycles from the first clock edge after the release
  (28.8 us); DONE then holds the code, HALF turns on, the comparator stops.
- RST_N, from the chip's power-on reset: release it no earlier than VDD first reaching
  1.62 V (t0) and no later than t0 + 10.9 us, at any phase of CLK. An earlier release
  can search on a starved trim path; a later one can end past the 40 us of the
  calibration row (released just after a clock edge, the search starts one cycle
  later). The calibration rows are run at both ends of that window, the late end just
  after a clock edge.
- RANGE rises with DONE when the code ends at 0 or 127: the trim ran out of range (an
  open or shorted REXT ends there).

## Repository

| folder | what |
|---|---|
| `blocks/` | one SPICE subcircuit a block: `opabias_ref`, `opabias_dac`, `opabias_core`, `opabias_cmp`, `opabias_buf`, `opabias_sinks`, `opabias_analog` |
| `rtl/` | `opabias_sar.sv`, its d_cosim wrapper, `rtl.mk` (Verilator library, RTL bench, lint) |
| `benches/` | ngspice decks (cal, cmp, sinks, kick, ac, ref, dac, startup, sar_smoke) and the trim command bench (`trim.py`) |
| `signoff/` | `opabias.toml`, the copies of the locked limits, `pending` |
| `tests/` | `rtl/` the SAR's RTL bench; `faults/` planted test bugs |
| `docs/` | `design-notes.md` (each design failure, cause, fix), `review.md` (the design review's findings and the run that covers each) |

## Not built yet

The core's layout and extraction, the buffer's sizing script, the error-and-noise
model and its yield record, the SAR's OpenROAD flow, the spread and op benches, the
trim bench's sweep over all 128 codes (it simulates the codes the search visits) and the
datasheet: each is a line of `signoff/pending`, with every row that is not met.
