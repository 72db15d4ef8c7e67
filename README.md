# opabias

A self-calibrating 10 uA current reference with a fast column-bias buffer, for the
column readout of a CMOS image sensor on SKY130 (1.8 V devices). At power-up a SAR
trims a beta-multiplier reference through a 7-bit PMOS current DAC until the current it
delivers into an external 100 kOhm REXT makes 1.0 V against a reference; the trimmed
current then biases eight cascoded column sinks through a unity-gain two-stage OTA
(Miller compensation through a cascode) that holds their gate line against comparator
kickback. The loop trims a copy of what the columns get: the REXT current is a mirrored
copy of a replica sink on the buffered line, so the buffer's offset and the master's
mismatch are inside the loop and trimmed out; the mismatch between the replica, the REXT
mirror and each column is not. Each column's current after trim is measured (cal at the
five corners, trim over 30 mismatch samples) and held within ±4 % of 10 uA by rows of its
own.

The reference has two gate lines: its own (VBPR, a small mirror whose loop settles in
well under a microsecond; it also biases the buffer) and the DAC's (VBP, a diode of 254
mirror units fed with twice its current, outside the loop), with a cascode bias that
tracks the devices' own Vsg. It settles to 0.1 % about 3 us after the supply or its
power-down input (PD) comes up, so the search makes its first decision 6.4 us after the
release with the reference settled. The core's PD input (high = off, leakage only) is
tied low in the analog top until the modes that drive it are added.

## Block diagram

```
 VDD ──┬──────────────┬──────────────────────────────────────────────────────┐
       │              │                                                      │
 ┌─────┴──────┐ VBP ┌─┴────────────┐ ITRIM ┌──────────────────────────────────┴──┐
 │opabias_ref ├────►│ opabias_dac  ├──────►│ opabias_sinks                       │
 │beta mult.  │     │ 7-bit PMOS   │       │  master diode ──VBNM──┐             │
 │+ start-up  │     │ current-steer│       │                       │             │
 └────────────┘     └──▲─────▲─────┘       │  VBN line 2 pF ◄──────┼──┐  VCN line│
   (opabias_core: ref + DAC, drawn)        │   ├─ 8 column sinks ─► COL0..COL7  │
                       │D[6:0]│HALF        │   └─ replica sink ─► PMOS mirror ─┼─► REXT
                       │      │            └───────────────────────┼──┼────────┘  (100k ∥ 5 pF)
 CLK 5 MHz ──►┌────────┴──────┴┐ CMP_CLK  ┌──────────────┐  ┌──────▼──┴───┐        │
 RST_N ──────►│ opabias_sar    ├─────────►│ opabias_cmp  │  │ opabias_buf │        │
 DONE, RANGE ◄┤ SystemVerilog  │◄─────────┤ StrongARM,   │  │ Miller OTA, │        │
              │ (d_cosim)      │ CMP_OUT  │ sampled gates│  │ unity gain  │        │
              └────────────────┘          └──▲────────▲──┘  └─────────────┘        │
                           VREF 1.0 V ─ RC ──┘INN     └INP ◄────────────────────────┘
```

Not drawn above: the reference's own line VBPR biases the buffer, and the core's PD
input (tied low in the analog top for now) powers the reference and the DAC down.

## Results

Figures from `signoff run signoff/opabias.toml` and `signoff run signoff/opabias_core.toml`
in the clean-clone CI run (`.ci/run`) of commit aca5639 (reports of 2026-12-26 19:49 UTC
and 19:02 UTC; verdicts SIGNOFF OPEN and SIGNOFF PASS: every item that fails is on
`signoff/pending`; the whole CI run took 49.7 minutes on 8 cores, over the architecture's
40, also on `signoff/pending`). The reference core (reference, start-up, cascode bias,
power-down and trim DAC) is drawn (`layout/opabias_core.py`), passes Magic's DRC, the kit's
KLayout deck and netgen LVS, and every bench that holds it simulates its extraction
(capacitance only); the comparator, buffer and sinks are schematics (the sinks' VBN and
VCN lines as estimated wire loads). "Five corners" are the specification's signoff
corners tt, ss_cold, ss_hot, ff_cold and ff_hot. The locked calibration rows and the
project's cal rows run both supply ramps (1 us and 100 us) with RST_N at t0, except
supply_current (tt, the bench's default 1 us ramp), the late-release rows (1 us ramp) and
the early-release rows (100 us ramp). The datasheet (`docs/datasheet.md`) has every row
with its min, typical, max and margin, generated from the same run.

| row | limit | result | where |
|---|---|---|---|
| trimmed_current (current into REXT after trim) | 9.6 to 10.4 uA | 9.979 to 10.016 uA (10.007 at tt) | five corners, both ramps, RST_N at t0; each corner trimmed at its own temperature and supply (a held code drifts: see the drift row) |
| trimmed_current_2pct (stretch) | 9.8 to 10.2 uA | met, as above | as above |
| calibration_time | at most 40 us | 27.00 to 27.19 us | five corners, both ramps |
| trimmed_current_late_release / calibration_time_late_release (project rows, F4) | 9.6 to 10.4 uA / at most 40 us | 9.978 to 10.016 uA / 39.53 us | RST_N at t0 + 10.9 us just after a clock edge, the clock 5 % slow (4.75 MHz), five corners, 1 us ramp |
| trimmed_current_early_release / calibration_time_early_release / final_error_early_release (project rows, F4) | 9.6 to 10.4 uA / at most 40 us / within +-0.65 LSB | 9.992 to 10.035 uA / 7.40 to 10.97 us / -0.07 to +0.62 LSB | RST_N released where the 100 us ramp reaches 1.3 V, five corners |
| supply_current | at most 400 uA | 252.2 uA | tt, after calibration, columns excluded |
| trimmed_sigma | sigma/mean at most 0.015 | 0.0024 | tt, 30 fixed mismatch seeds, trim bench |
| kickback_settling / kickback_50ns (stretch) | at most 100 / 50 ns | 0 ns (the line stays within 2 mV) | five corners, the buffer biased from opabias_ref |
| phase_margin | at least 55 deg | 66.4 (ff_hot) to 74.1 deg (ss_cold) | five corners, the buffer biased from opabias_ref |
| startup_time | at most 5 us | 0.61 us at worst (ss_hot, 1 us ramp) | extracted core, five corners, both ramps |
| startup_time_pd (project row) | at most 5 us | 0.27 to 0.90 us | extracted core, started from PD instead of a ramp, five corners |
| reference_settling (project row, D6) | t_settle (0.1 %) at most 4 us | 2.82 to 3.30 us (first strobe 6.4 us after the release) | extracted core, 1 us ramp and from PD, five corners |
| pd_supply_current (project row) / at the five corners (printed) | at most 1 uA at tt | 0.009 uA at tt / 0.002 to 0.36 uA | the core with PD high |
| model_current, model_code | at most 1 %, 1 code | 0.0014 to 0.023 %, 0 codes | five corners, 1 us ramp: the error-and-noise model on its block benches' parameters against the whole circuit's own calibration in the same run |
| model_current_at_code (project row) | at most 1 % | 0.0014 to 0.023 % (codes equal at every corner, so the same figures) | as above: the model's current at the transistors' own final code, which neither search forces |
| column_current (project row, R1) | every column within +-4 % of 10 uA | -0.35 to +0.31 % | five corners, both ramps |
| column_current_mismatch / column_current_sigma (R1) | +-4 % each sample / sigma/mean at most 0.015 | -2.33 to +2.29 % / 0.0087 | tt, the trim bench's 30 samples |
| supply_sensitivity_rext / supply_sensitivity_columns (project rows, F6, D5) | within +-2 %/V | 0.72 to 1.00 %/V / 0.21 to 0.34 %/V | trimmed at the corner's supply, VDD moved to the other end of 1.62 to 1.98 V, five corners |
| final_error (project row, D4, R5) | within +-0.65 LSB of the trip point | -0.38 to +0.28 LSB | five corners, both ramps |
| strobe_residue (project row, D6, R2) | at most 0.15 LSB | **unmet** at one run: 0.182 LSB at ff_hot, 100 us ramp (strobe 1); the other nine 0.034 to 0.137 LSB (pending) | five corners, both ramps |
| spread_code (project row, D1) | implied code 8 to 119 | 14 (ss_hot) to 100 (ss_cold) | five corners, untrimmed |
| op_margin (project row, D2, F2) | at least 50 mV | 61.9 (ss_hot) to 91.7 mV (tt) | five corners, at the trimmed code |
| cmp_pin_vs_ideal (project row, D3) | at most 0.5 mV | 0.0001 to 0.056 mV | five corners |
| cmp_offset_sigma (project row) | sigma at most 1.5 mV | 0.95 mV | tt, the trim bench's 30 samples, INP through the pin |
| cmp_decision (project row) | at most 200 ns | 37 to 68 ns | five corners, 1 mV overdrive |
| dac_dnl / dac_dnl_mismatch (project rows, R3) | at most 0.45 LSB | 0.0008 LSB at worst / 0.046 to 0.399 LSB | five corners / 30 samples at tt (the trim bench's 128-code sweep) |
| dac_half / dac_drift (project rows, D4, D5) | 0.4 to 0.6 LSB / within 0.1 % | 0.486 to 0.492 LSB / 0.047 to 0.073 % | five corners |
| column_compliance (project row, D8) | at most 0.45 V | 0.213 to 0.281 V | five corners |
| ref_weak_inversion / ref_startup_off (project rows, D1) | at most 0.1 / 100 nA | 0.062 to 0.090 / 1.0 to 67.0 nA | five corners |
| rtl_failures (project row, RTL bench) | 0 | 0 | 128 thresholds, reset, open and shorted REXT |
| sar_cosim_code / sar_cosim_done (project rows) | code 45 / 27.0 to 27.2 us | 45 / 27.10 us | the SAR through d_cosim against a behavioural DAC and comparator |
| flow rows (project rows: flow_drc, flow_unrouted, flow_setup_slack, flow_hold_slack) | 0, 0, at least 0 ns, at least 0 ns | 0 DRC violations, 0 unrouted nets, setup slack 96.66 ns (ss, 1.60 V, -40 C), hold slack 0.185 ns (ff, 1.95 V, -40 C) | the SAR routed by OpenROAD-flow-scripts on sky130_fd_sc_hd, 5 MHz, 5 % derate |
| gate_level_failures, reset_unknown_rtl/_gl, reset_value_rtl/_gl (project rows) | 0 each | 0 each | the RTL bench on the routed netlist; every output known and at its reset value with RST_N low, at RTL and on the netlist |
| logic_supply_current (printed) | | 4.68 uA | the routed SAR after DONE, 5 MHz, typical (with supply_current: 256.8 uA in all) |
| yield record (`make yield`) | | REXT: 1000 of 1000 draws within ±1 % at each corner (sigma 0.20 to 0.34 %); columns: 8000 of 8000 within ±4 %, 97.7 to 98.5 % within ±2 % (sigma 0.82 to 0.88 %) | five corners, 1,000 draws of the model a corner, each with its eight columns; `docs/yield-record.md`, from the same run |
| drift after trim (drift bench, printed) | | -19.7 % at -40 C, +15.5 % at 85 C (2816 ppm/C) | tt, trimmed at 27 C, code held |
| core_area (printed) | | 79,592 um2 (169.46 x 469.68 um) | the drawn core's bounding box |

The untrimmed spread before trim and the saturation margin at the trimmed code, over the
specification's 40 corners (20 PVT corners, each with resistors and capacitors both low
and both high; `make spread`, record `docs/spread-record.md`, run of commit d4e6cb9,
schematic netlists): I0 7.16 to 14.14 uA (0.695 to 1.373 of its 10.30 uA at tt), the
current into REXT at the code where ITRIM is I0 7.14 to 14.13 uA, implied code 13 to 101.
At 1.62 V, 85 C with the resistors low the path from ITRIM into REXT runs 3.2 to 4.7 %
under I0 (the pin then sits near 1.35 V, leaving the REXT mirror's output pair about
0.27 V); the trim takes it out. The least saturation margin is 91.65 mV at tt and under
50 mV at 6 of the 40 corners, all the REXT mirror's cascode XPCD at 85 C with fs or ff
(least -24.65 mV; not a signoff corner, on `signoff/pending`).

The buffer's sizes come from `make size` (corner pruning; record `docs/sizing-record.md`,
run of 2026-12-25 18:41 UTC, 9.2 minutes with 8 workers): 553 simulations to a sizing that
passes all 40 corners, against 1680 for the same search on all 40 corners at once. That
run's bench biased the buffer from VBP, before the buffer moved to the reference's own
line VBPR; the block keeps its sizes, and the ac and kick rows judge them on VBPR at the
five corners. A rerun on the present bench (design run, 8 workers) chose another sizing
that passes all 40 corners by pruning (441 simulations) and then stopped in the
all-corners search on a line ngspice printed that the script does not read; the rerun of
the record is on `signoff/pending`.

The whole table of rows, with each corner's worst, is `build/signoff/opabias/spec/table.md`
after a run; `signoff/pending` lists what is not met or not built yet.

## Set-up

Two commands, from the project's root:

    make sim     # the calibration at the typical corner: whole circuit with the drawn
                 # core extracted, SAR in d_cosim, both supply ramps; prints irext_ua
                 # (the trimmed current), code, t_cal_us
    make test    # RTL lint and RTL bench, the sizing script's and the model's tests, the
                 # core drawn and extracted, signoff run signoff/opabias_core.toml and
                 # signoff/opabias.toml (which runs the SAR's OpenROAD flow through its
                 # flow bench), then the pending list

CI (`.ci/run`) makes a Python virtual environment from `requirements.txt` and runs
`make test`. Recorded targets, not part of the tests: `make size` (the buffer's sizing,
docs/sizing-record.md), `make spread` (the untrimmed spread and the op bench's least
saturation margin at each of the 40 corners, docs/spread-record.md), `make yield` (the
trim-yield record with the columns, docs/yield-record.md, from a signoff run), `make plots` and `make datasheet-tables` (the datasheet's plots and tables, from a signoff
run), `make flow` and `make flow-png` (the SAR alone through OpenROAD,
docs/opabias_sar.png), `make layout-png` (docs/opabias_core.png).

Tools the project needs, all on its machine: **signoff** (the project's sign-off
command, `signoff help`), ngspice 45 with vlnggen, Verilator, g++, Icarus Verilog,
Yosys, Magic, Netgen, KLayout with its Python (`$PYTHON_EXE`), OpenROAD-flow-scripts
(`$FLOW_HOME`, with OpenROAD) and python3. signoff's last
line is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
item that failed is on the pending list (`signoff/pending`), which `make test` prints
after the run; SIGNOFF FAIL or ERROR stops `make test`.

## Ports

The IP's top is `opabias_analog` (analog) with `opabias_sar` (logic).

| block | ports |
|---|---|
| `opabias_analog` | VDD VSS REXT VREF CMP_CLK D0..D6 HALF CMP_OUT COL0..COL7 |
| `opabias_core` (drawn) | VDD VSS D0..D6 HALF ITRIM VBP VBPC PD VBPR |
| `opabias_sar` | clk rst_n cmp → code[6:0] half cmp_clk done range |

- REXT: 100 kOhm ±0.1% to VSS, with up to 5 pF of pin capacitance. VREF: 1.0 V.
- CLK: 5 MHz, up to 5 % slow (4.75 MHz). The search takes 135 cycles from the first clock
  edge after the release (27.0 us at 5 MHz): a 16-cycle wait at code 64, then seven bits
  of 17 cycles (16 to settle, the strobe in the 17th); DONE then holds the code, HALF
  turns on, the comparator stops.
- RST_N, from the chip's power-on reset: release it no earlier than VDD reaching 1.3 V on
  its rising ramp and no later than t0 + 10.9 us (t0: VDD first at 1.62 V), at any phase
  of CLK. The early end was characterised on the 100 us ramp at the five corners (design
  runs: a release at 1.2 V still ended at the code of a release at t0; at 1.1 V two
  corners ended one or two codes off); the late end, released just after a clock edge
  with the clock 4.75 MHz, ends at t0 + 39.53 us. The calibration rows are run at t0, at
  VDD 1.3 V (100 us ramp) and at the late end with the 4.75 MHz clock (1 us ramp; no row
  runs the late end on the 100 us ramp, where VDD is still 1.834 V at the release at the
  1.98 V corners).
- PD (opabias_core): 1.8 V CMOS, high = power-down (the reference, its start-up and the
  DAC draw leakage only); on PD low the reference starts as from a supply ramp.
- RANGE rises with DONE when the code ends at 0 or 127: the trim ran out of range (an
  open or shorted REXT ends there).

## Repository

| folder | what |
|---|---|
| `blocks/` | one SPICE subcircuit a block: `opabias_ref`, `opabias_dac`, `opabias_core`, `opabias_cmp`, `opabias_buf`, `opabias_sinks`, `opabias_analog` |
| `rtl/` | `opabias_sar.sv`, its d_cosim wrapper, `rtl.mk` (Verilator library, RTL bench, lint) |
| `benches/` | ngspice decks (cal with its circuit `cal_top.sp`, cmp, sinks, kick, ac, ref, dac, startup, spread, drift, supply, sar_smoke, `sar_rule.sp` the SAR's rule on operating points), the command benches trim, op and model (`trim.py`, `op.py`, `model.py` with their decks `trim.sp`, `op.sp`, `model_path.sp`, `model_settle.sp`, `model_noise.sp`, `model_top.sp`, and `command_deck.py`, the part they share), `spread.py` and `benches.mk` (make spread) |
| `model/` | the error-and-noise model (`opabias_model.py`), the yield record's generator (`yield.py`), `model.mk` (make yield) |
| `flow/` | the SAR through OpenROAD-flow-scripts: `config.mk`, `constraint.sdc`, the flow's Tcl hooks, `flow.sh`, the flow bench `flow_bench.py`, `flow.mk` (make flow) |
| `sizing/` | the buffer's corner-pruning sizing script (`size_buf.py`, its reward and corner selector, its ngspice decks), `sizing.mk` (make size) |
| `layout/` | `opabias_core.py` (the core drawn with klayout.db), `merge_units.py` (joins the extraction's parallel unit transistors), `layout.mk` |
| `signoff/` | `opabias.toml`, `opabias_core.toml`, the copies of the locked limits, `pending` |
| `tests/` | `rtl/` the SAR's RTL and reset benches; `sizing/` the sizing script's tests; `model/` the model's tests; `cases/` test inputs the project wrote; `faults/` planted test bugs |
| `docs/` | `datasheet.md`, `design-notes.md` (each design failure, cause, fix), `review.md` (the design reviews' findings and the run that covers each), `sizing-record.md`, `spread-record.md`, `yield-record.md` (generated), `plots/` (the datasheet's curves, generated by `plots.py`), `datasheet_tables.py`, `opabias_core.png` (the drawn core), `opabias_sar.png` (the routed SAR) |

## Not built yet

The comparator, buffer and sinks are not drawn (their rows are judged on their
schematics). Not met: strobe_residue at one corner and ramp (ff_hot, 100 us ramp), after
its recorded attempts; outside the signoff corners, the REXT mirror's cascode XPCD under
50 mV at 6 of the 40 corners; the sizing record is of the bench before the buffer's bias
moved to VBPR (see `signoff/pending` and the design notes); the CI run took 49.7 minutes
against the architecture's 40 (on `signoff/pending`). Not run by a row: the late end of
the RST_N window on the 100 us ramp, and the drift away from tt. The modes (tracking the trim while
the die heats, recalibration, a stored code, power-down of the whole IP from the
core's PD input), the column side's findings (local ground, kick rows, the REXT mirror's
compliance and cascode bias) and a second trimmed output for the pixel source followers
are later work.
