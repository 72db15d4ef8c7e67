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

Figures from `signoff run signoff/opabias.toml` in the clean-clone CI run (`.ci/run`) of
commit 3d85686 (report of 2026-12-25 23:00 UTC; verdict SIGNOFF OPEN: every item that
fails is on `signoff/pending`; the whole CI run took 26.2 minutes on 8 cores). The reference core (reference, start-up,
cascode bias and trim DAC) is drawn (`layout/opabias_core.py`), passes Magic's DRC, the
kit's KLayout deck and netgen LVS (`signoff run signoff/opabias_core.toml`: SIGNOFF PASS),
and every bench that holds it simulates its extraction (capacitance only); the
comparator, buffer and sinks are schematics (the sinks' VBN and VCN lines as estimated
wire loads). "Five corners" are
the specification's signoff corners tt, ss_cold, ss_hot, ff_cold and ff_hot. Every row
on the cal bench runs both supply ramps (1 us and 100 us) at each, except supply_current,
which the locked limits judge at tt on the bench's default 1 us ramp. The datasheet
(`docs/datasheet.md`) has every row with its min, typical, max and margin, generated from
the same run.

| row | limit | result | where |
|---|---|---|---|
| trimmed_current (current into REXT after trim) | 9.6 to 10.4 uA | 9.951 to 10.029 uA (10.025 at tt) | five corners, both ramps, RST_N at t0 |
| trimmed_current_2pct (stretch) | 9.8 to 10.2 uA | met, as above | as above |
| calibration_time | at most 40 us | 28.80 to 28.99 us | five corners, both ramps |
| trimmed_current_late_release | 9.6 to 10.4 uA | 9.951 to 10.028 uA | RST_N at t0 + 10.9 us just after a clock edge, five corners, both ramps |
| calibration_time_late_release | at most 40 us | 39.90 us | as above |
| supply_current | at most 400 uA | 229.8 uA | tt, after calibration, columns excluded |
| trimmed_sigma | sigma/mean at most 0.015 | 0.0025 (codes 38 to 49) | tt, 30 fixed mismatch seeds, trim bench |
| kickback_settling / kickback_50ns (stretch) | at most 100 / 50 ns | 0 ns (the line stays within 2 mV) | five corners, VBP from opabias_ref |
| phase_margin | at least 55 deg | 66.6 (ff_hot) to 74.2 deg (ss_cold) | five corners, VBP from opabias_ref |
| startup_time | at most 5 us | 2.48 us at worst (ss_hot, 1 us ramp) | extracted core, five corners, both ramps |
| model_current, model_code | at most 1 %, 1 code | 0.015 to 0.042 %, 0 codes | five corners, 1 us ramp: the error-and-noise model on its block benches' parameters against the whole circuit's own calibration in the same run |
| model_current_at_code (project row) | at most 1 % | 0.015 to 0.042 % (codes equal at every corner, so the same figures) | as above: the model's current at the transistors' own final code, which neither search forces |
| column_current (project row, R1) | every column within +-4 % of 10 uA | -0.63 to +0.45 % | five corners, both ramps |
| column_current_mismatch / column_current_sigma (R1) | +-4 % each sample / sigma/mean at most 0.015 | -1.98 to +2.03 % / 0.0073 | tt, the trim bench's 30 samples |
| final_error (project row, D4, R5) | within +-0.65 LSB of the trip point | -0.44 to +0.49 LSB | five corners, both ramps |
| strobe_residue (project row, D6, R2) | at most 0.15 LSB | **unmet**: 0.069 to 0.264 LSB, five of ten runs over (pending) | five corners, both ramps |
| spread_code (project row, D1) | implied code 8 to 119 | 12 (ss_hot) to 96 (ff_cold) | five corners, untrimmed |
| op_margin (project row, D2) | at least 50 mV | **unmet**: -232.7 mV at ss_hot (XMB3), -138.8 mV at ff_hot (XMC2); 66.8 to 77.2 mV at tt, ss_cold and ff_cold (pending) | five corners, at the trimmed code |
| cmp_pin_vs_ideal (project row, D3) | at most 0.5 mV | 0.0001 to 0.056 mV | five corners |
| cmp_offset_sigma (project row) | sigma at most 1.5 mV | 0.92 mV | tt, the trim bench's 30 samples, INP through the pin |
| cmp_decision (project row) | at most 200 ns | 37 to 68 ns | five corners, 1 mV overdrive |
| dac_dnl / dac_dnl_mismatch (project rows, R3) | at most 0.45 LSB | 0.0008 LSB at worst / 0.046 to 0.396 LSB | five corners / 30 samples at tt (the trim bench's 128-code sweep) |
| dac_half / dac_drift (project rows, D4, D5) | 0.4 to 0.6 LSB / within 0.1 % | 0.486 to 0.492 LSB / 0.017 to 0.069 % | five corners |
| column_compliance (project row, D8) | at most 0.45 V | 0.213 to 0.281 V | five corners |
| ref_weak_inversion / ref_startup_off (project rows, D1) | at most 0.1 / 100 nA | 0.060 to 0.088 / 0.13 to 35.8 nA | five corners |
| rtl_failures (project row, RTL bench) | 0 | 0 | 128 thresholds, reset, open and shorted REXT |
| flow rows (project rows: flow_drc, flow_unrouted, flow_setup_slack, flow_hold_slack) | 0, 0, at least 0 ns, at least 0 ns | 0 DRC violations, 0 unrouted nets, setup slack 96.11 ns (ss, 1.60 V, -40 C), hold slack 0.243 ns (ff, 1.95 V, -40 C) | the SAR routed by OpenROAD-flow-scripts on sky130_fd_sc_hd, 5 MHz, 5 % derate |
| gate_level_failures, reset_unknown_rtl/_gl, reset_value_rtl/_gl (project rows) | 0 each | 0 each | the RTL bench on the routed netlist; every output known and at its reset value with RST_N low, at RTL and on the netlist |
| logic_supply_current (printed) | | 3.52 uA | the routed SAR after DONE, 5 MHz, typical (added to supply_current: 233.3 uA in all) |
| yield record (`make yield`) | | 1000 of 1000 draws within ±1 % at each of the five corners; sigma 0.20 to 0.35 % | `docs/yield-record.md`, from the same run |
| drift after trim (drift bench, printed) | | -18.9 % at -40 C, +14.9 % at 85 C (2706 ppm/C) | tt, trimmed at 27 C, code held |
| core_area (printed) | | 66,881 um2 (167.84 x 398.48 um) | the drawn core's bounding box |

The untrimmed spread before trim, over the specification's 40 corners (20 PVT corners,
each with resistors and capacitors both low and both high; `make spread`, record
`docs/spread-record.md`, run of 2026-12-25 17:04 UTC, schematic netlists): I0 7.35 to
14.33 uA (0.701 to 1.367 of its 10.48 uA at tt), the current into REXT at the code where
ITRIM is I0 7.35 to 14.29 uA, implied code 12 to 97.

The buffer's sizes come from `make size` (corner pruning; record `docs/sizing-record.md`,
run of 2026-12-25 18:41 UTC, 9.2 minutes with 8 workers):
553 simulations to a sizing that passes all 40 corners, against 1680 for the same search
on all 40 corners at once.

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
  VDD 1.3 V (100 us ramp) and at the late end with the 4.75 MHz clock.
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
schematics). Not met: strobe_residue at one corner and ramp, after its recorded attempts
(see `signoff/pending` and the design notes). The modes (tracking the trim while the die
heats, recalibration, a stored code, power-down of the whole IP), the column side's
findings (local ground, kick rows) and a second trimmed output for the pixel source
followers are later work.
