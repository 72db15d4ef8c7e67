# opabias review table

The design review of the architecture found D1 to D8 (the design review, by finding).
Each is listed with the test or run that covers it in this project, or the part not
built yet that will. Figures are from the run named in the README's results (`signoff run
signoff/opabias.toml`, the five signoff corners, the core extracted); rows named here are
rows of `signoff/opabias.toml`.

| id | finding | covered by | state |
|---|---|---|---|
| D1 | untrimmed current centred too low | I0(tt) 10.30 uA in weak inversion (ref bench: i0_ua 7.21 to 14.07 uA, ic_mn1 at most 0.090 over the five corners; row ref_weak_inversion bounds it at 0.1); the spread bench prints I0, the current into REXT at the code where ITRIM is I0 and the implied code at the five corners (row spread_code: 8 to 119), and `make spread` records the 40 corners (docs/spread-record.md, run of d4e6cb9: I0 0.695 to 1.373 of tt, implied code 13 to 101); row trim_in_range bounds RANGE at 0; the RTL bench ends an always-high and an always-low comparator at 0 and 127 with RANGE | covered; the 30-seed trim at ss_cold and ff_cold (a design run in the plan) was not run |
| D2 | headroom at ss_cold with regular PMOS diodes | every PMOS diode that stacks with NMOS is pfet_01v8_lvt; the op bench judges every MOS meant to be saturated at the trimmed code (row op_margin, at least 50 mV) at the five corners | covered: op_margin 61.9 mV (ss_hot) to 91.7 mV (tt) at the five corners on the extracted core (F2); over the 40 corners (`make spread`, design run) the REXT mirror's cascode XPCD is under 50 mV at 6 corners at 85 C (pending, spread:op_margin_40_corners) |
| D3 | comparator kickback on REXT as an offset | INN through 100 kOhm and 5 pF; the comparator's input gates are sampled and held, so the strobe barely reaches either pin; row cmp_pin_vs_ideal (trip point with the pin against an ideal source, at most 0.5 mV) at the five corners; cal prints kick_mv | covered |
| D4 | half-LSB centring had the wrong sense | HALF port on DAC, core and top, off in the search and on with DONE; row rtl_failures (final error in [-1/2, +1/2) LSB for every threshold); row dac_half (0.4 to 0.6 LSB); the trim bench prints err_lsb for each of its 30 samples | covered; the mean of err_lsb over the 30 samples is read off the trim run, not gated |
| D5 | calibration during a slow supply ramp | cascoded reference mirror (two NMOS cascodes on MN2), DAC units and REXT mirror; the locked calibration rows run at tramp = 100 us at the five corners; row dac_drift (DAC output at code 64 from 1.62 to 1.98 V, within 0.1%) | covered (the D5 test names the REXT current; dac_drift reads the DAC's output, ahead of the sinks and mirror) |
| D6 | first decision before the reference has settled | code 64 held during the 16-cycle wait and 16 settling cycles before the first strobe; the startup bench prints t_settle_us (0.1%), bounded by the row reference_settling at 4 us (1 us ramp and from PD); row strobe_residue: REXT at each strobe against the operating point at that strobe's code and VDD, at most 0.15 LSB, both ramps | covered at nine of ten runs: the reference settles to 0.1 % in 2.82 to 3.30 us (row reference_settling, extracted core, 1 us ramp and from PD) before the first strobe 6.4 us after the release; strobe_residue 0.034 to 0.137 LSB, **unmet** at ff_hot with the 100 us ramp (0.182 LSB, strobe 1: the REXT mirror's compliance while VDD rises, not the reference; pending; see R2) |
| D7 | itrim_ua undefined | every trim figure is the current into REXT; the trim bench prints itrim_ua and idac_ua for each of its 30 samples; row trimmed_sigma on itrim_ua | covered |
| D8 | column compliance did not close | sink Vov and cascode Vdsat printed by the sinks bench (sink_vov_mv, casc_vdsat_mv); row column_compliance (at most 0.45 V) at the five corners; kick prints vcn_settle_ns and icol_settle_ns | covered |

## Second review of the plan

Cases found by reading the plan (a second review); each was run on the shortest bench
that shows it.

1. **The kick and ac benches gave the buffer an ideal bias.** The buffer is biased from
   VBP, the untrimmed I0 (0.72x of tt at ss_cold, 1.38x at ss_hot), while the benches fed
   it an ideal 10.5 uA at every corner, so settling and phase margin were judged at the
   wrong bias. It held: with VBP from an opabias_ref instance the buffer current spans
   92 to 178 uA, and the hot corners needed a larger tail bias device and a larger
   nulling resistor (the compensation has since moved to a cascode, design notes,
   buffer). Fixed: kick, ac and sinks drive VBP from opabias_ref at the same
   corner; the master still gets the trimmed ITRIM (an ideal 10 uA). The locked rows
   kickback_settling and phase_margin now judge that bias. Both resistor extremes are
   in the five corners (ss_cold and ff_cold high, ss_hot and ff_hot low), and in the
   sizing script's 40. The buffer has since moved to the reference's own line VBPR, which
   kick, ac and sinks take from opabias_ref; the sizing record is of the bench on VBP
   (pending, sizing:record).
2. **RST_N had no release window.** A power-on reset that released below 1.62 V would
   search on a starved trim path; one released late would end past 40 us. It held for
   the plan: the benches released exactly at t0 only. Fixed: the port's rule is release
   no earlier than t0 (VDD first at 1.62 V) and no later than t0 + 10.9 us at any clock
   phase (SAR RTL header, README ports; the late end was t0 + 11 us until R4 below); the
   early end is the locked rows' own release, and the rows
   trimmed_current_late_release and calibration_time_late_release run cal with the
   release at the late end just after a clock edge, at the five corners. The window's
   early end has since moved to VDD 1.3 V (F4), and the late-release rows run the 1 us
   ramp only (R4).

## Review of the first landing

Findings R1 to R6 (the design review, "Review of the first landing"), each with the
test or run that covers it. Figures from the run named in the README's results unless
marked "(design run)".

| id | finding | fix | test or run | state |
|---|---|---|---|---|
| R1 | the columns' current is outside the trim loop and unreported | sinks W=20 L=5 (100 um2) and REXT mirror W=96 L=6 (576 um2), its cascodes L=1 with a larger self-bias resistor, so its drain matches its diode side better (col_rext_err_pct -0.43 to +0.14 % over the five corners, sinks bench) | cal prints icol0_ua..icol7_ua and icol_worst_pct at every corner and ramp (row column_current, within +-4 %); the trim bench prints them for each of its 30 samples (rows column_current_mismatch, each sample within +-4 %, and column_current_sigma, sigma/mean at most 0.015) | covered: column_current -0.35 to +0.31 % (five corners, both ramps); column_current_mismatch -2.33 to +2.29 % over the 30 samples, column_current_sigma 0.0087 |
| R2 | strobe_residue judged on one ramp, 0.195 LSB at ff_hot with the 100 us ramp | every project row on the cal bench with RST_N at t0 runs both ramps (the late- and early-release rows one ramp each: R4, F4); cause found (the REXT mirror leaves saturation at code 64 while VDD still rises; on the extracted core the reference settles later); four recorded attempts (design notes) | row strobe_residue at both ramps, five corners | **unmet** at one run: 0.182 LSB at ff_hot, 100 us ramp, strobe 1; the other nine 0.034 to 0.137 LSB (was 0.069 to 0.264 LSB, five of ten over); three new recorded attempts in this issue (design notes, the reference redesigned); pending, with its best figure |
| R3 | the DAC's steps only known without mismatch | mirror unit two lvt w=0.84 l=12 in series (1.05 % a unit); `mult` on every DAC cascode and switch | the trim bench's 128-code sweep of the core at each of its 30 samples (row dac_dnl_mismatch, each sample at most 0.45 LSB); the dac bench at the five corners (row dac_dnl) | covered: dac_dnl_mismatch 0.046 to 0.399 LSB over the 30 samples; dac_dnl at most 0.0008 LSB at the five corners |
| R4 | the late end of the RST_N window left no room for the clock's phase | late end t0 + 10.9 us (RTL header, README); the late-release rows run with a clock edge 2 ns before the release | rows trimmed_current_late_release and calibration_time_late_release, 1 us ramp, five corners | covered on the 1 us ramp: released at t0 + 10.9 us just after a clock edge, now with the clock 5 % slow (4.75 MHz, F4), DONE at t0 + 39.53 us, trimmed current 9.978 to 10.016 uA; the 100 us ramp at the late end is not run by a row (at the 1.98 V corners VDD is still 1.834 V at that release: the design review, G4) |
| R5 | the cal bench resolved no comparator decision | breakpoints every 0.2 ns from 10 ns before each strobe (now for 125.6 ns), checked in every run; the trip point found in the same run | row final_error (cal.final_err_lsb within +-0.65 LSB), both ramps, five corners | covered: final_err_lsb -0.38 to +0.28 LSB (the 0.2 ns windows now from 10 ns before each strobe's edge for 125.6 ns, checked over the first 100 ns after CLK rises; the trip trials stepped at 0.2 ns throughout) |
| R6 | D1's spread bench and D2's op bench not built | both built | rows spread_code and op_margin; `make spread` | covered: spread_code 14 to 100 at the five corners (make spread: 13 to 101 over the 40); op_margin met, 61.9 to 91.7 mV (F2) |

## The model, the flow and the datasheet (the last three parts of the specification)

Each part, the test or run that covers it, and what that run gave: the clean-clone CI run of
commit aca5639 (report of 2026-12-26 19:49 UTC), the run named in the README's results,
unless named otherwise.

| part | built | test or run | result |
|---|---|---|---|
| error-and-noise model (requirement 5) | `model/opabias_model.py`: the DAC's base, groups and HALF, the path gain, the two settling poles, the comparator's offset and noise, the SAR's rule with its cycle counts read from the RTL | rows model_current and model_code, and the project row model_current_at_code (the model's current at the transistors' own code, which the loops do not force): the model bench (`benches/model.py`) takes every parameter from block simulations at the corner and compares with the whole circuit's own calibration in the same run; `tests/model` (91 pytest cases: known answers, the rule against the RTL in Icarus, bad input, the run's name) in `make test` | covered: 0.0014 to 0.023 %, 0 codes, and 0.0014 to 0.023 % at the transistors' own codes, at the five corners; tests pass |
| trim-yield record | `model/yield.py`, `make yield`: 1,000 seeded draws a corner with the trim bench's 30-sample sigmas and the `.noise` run's noise | `docs/yield-record.md` from the CI run above (generated, names the run and commit) | 1000 of 1000 within ±1 % at each corner; the columns (F6) all within ±4 %; every draw outside ±2 % and every column outside ±4 % listed (none) |
| SAR through OpenROAD (requirement 4) | `flow/`: sky130_fd_sc_hd, 5 MHz, CORNERS slow fast (typ for power), 5 % derate, hold margin 0.1 ns | flow bench: rows flow_drc, flow_unrouted, flow_setup_slack (slow), flow_hold_slack (fast); gate_level_failures (the RTL bench on the routed netlist with the kit's functional models); reset_unknown_rtl/_gl and reset_value_rtl/_gl (Icarus, from an unknown state) | covered: 0, 0, 96.66 ns, 0.185 ns, 0 failures, 0 unknown and 0 wrong outputs at RTL and on the netlist; logic supply current 4.68 uA printed |
| datasheet (requirement 6) | `docs/datasheet.md`, its tables by `docs/datasheet_tables.py` from the run's `spec/values.csv`, its plots by `docs/plots.py` from the run's folders; drift bench (`benches/drift.sp`) | `make datasheet-tables`, `make plots`, `make yield` on the CI run above | written; every table and plot names that run. Not checked in CI (`make datasheet-check` is a recorded target) |

## Planted faults

| fault | what it plants | caught by |
|---|---|---|
| tests/faults/sar_keep_sense.patch | the SAR keeps a bit on the wrong comparator sense | row rtl_failures |
| tests/faults/sinks_vcn_diode.patch | the VCN generator's XVB diode-connected on its own drain instead of biased from VCN | row column_compliance, at every corner (signoff's faults check) |
| tests/faults/opabias_core_mu5_via.patch | the drawn core: DAC bit 5's units lose the via onto their middle track | LVS of `signoff run signoff/opabias_core.toml` |
| tests/faults/analog_cmp_swap.patch | the analog top wires the comparator's inputs the wrong way round (REXT on VREF's input, VREF on INP) | row model_code, at every corner (signoff's faults check; at tt on a patched copy the transistors ended at code 127 against the model's 45) |

## Review of the finished specification

Findings F1 to F6 (the design review, "Review of the finished specification"), each with
the test or run that covers it. Figures from the run named in the README's results
unless marked "(design run)".

| id | finding | fix | test or run | state |
|---|---|---|---|---|
| F1 | the trim holds only at the temperature it was made at | the modes that hold it while the die heats (tracking in frame blanking, recalibration) are the next issue's; this issue gives the core the power-down input those modes need (row startup_time_pd, pd_supply_current) | the drift bench prints the held-code drift (drift_cold, drift_hot, drift_tc); the tracking bench is the next issue's | open: a later issue (modes); the core's PD input is built: startup_time_pd 0.27 to 0.90 us, pd_supply_current 0.009 uA at tt (0.002 to 0.36 uA at the five corners); held-code drift -19.7 % at -40 C, +15.5 % at 85 C (tt) |
| F2 | devices of the reference out of saturation at the hot corners; VBPC a PTAT drop under VBP | VBPC from a wide-swing stack (a cascode at the DAC cascodes' density on MLB, a device in its linear region), the diodes at their own drains, VNC from a strongly inverted diode, MNC2 eight times MNC1's width; the REXT mirror's self-bias resistor longer (XPD 62 mV over Vdsat at ss_hot) | row op_margin (op bench, extracted core, five corners); `make spread` runs the op bench at the 40 corners and writes each corner's least margin into docs/spread-record.md | covered: op_margin 61.9 (ss_hot, the REXT mirror's XPD) to 91.7 mV at the five corners, extracted core; the spread record lists each of the 40 corners (design run of d4e6cb9): 6 under 50 mV, all XPCD at 85 C with fs or ff, least -24.65 mV (pending, spread:op_margin_40_corners); the path from ITRIM into REXT at 1.62 V, 85 C, resistors low 3.2 to 4.7 % under I0 (was 4.5 % at tt) |
| F3 | the columns depend on their local ground | later issue (column side) | none in this issue | open: a later issue |
| F4 | the power-up contract has no margin at either end | late end: a 16-cycle wait (was 32) and the 17-cycle bits leave DONE at t0 + 39.53 us for a release at t0 + 10.9 us just after a clock edge with the clock 5 % slow; early end: characterised (release at VDD 1.1, 1.2, 1.3, 1.45 V on the 100 us ramp, five corners, design runs: the codes of a release at t0 down to 1.2 V), the window opened to VDD 1.3 V | rows trimmed_current_late_release and calibration_time_late_release at 4.75 MHz; rows trimmed_current_early_release, calibration_time_early_release and final_error_early_release at a release at VDD 1.3 V on the 100 us ramp, five corners | covered: late end 39.53 us at 4.75 MHz, trimmed current 9.978 to 10.016 uA; early end at VDD 1.3 V: trimmed current 9.992 to 10.035 uA, t_cal 7.40 to 10.97 us, final error -0.07 to +0.62 LSB (least margin at ff_cold) |
| F5 | the kick rows cannot fail; VCN has no row | later issue (column side) | none in this issue | open: a later issue |
| F6 | the yield record's columns and the supply sensitivity after trim were not measured | the yield record draws each column's own error (sigma from the trim bench's per-column figures) and reports the fraction within +-1, +-2 and +-4 %; a supply bench | `make yield` (docs/yield-record.md); rows supply_sensitivity_rext and supply_sensitivity_columns (supply bench, five corners) | covered: supply_sensitivity_rext 0.72 to 1.00 %/V, supply_sensitivity_columns 0.21 to 0.34 %/V at the five corners; the yield record's columns (8,000 a corner): all within ±4 %, 97.7 to 98.5 % within ±2 %, sigma 0.82 to 0.88 % at the five corners |
| also | the benches with no corner ran at all five corners; the plots and the yield record named a folder of the machine | rtl, sar_smoke and flow rows at corners = ["tt"] with their reasons; every generator names a run by its commit and its report's time (`run_stamp` in docs/datasheet_tables.py, its inputs compared with that commit's files) | tests/model/test_run_name.py; the datasheet, plots and yield record of the run named in the README | covered |
| F1, documents | the ±4 % read as holding while the die heats | the README's trimmed_current row and the datasheet's target name the trim's own temperature and supply; a held code leaves ±4 % after about 14 C (datasheet) | reading | covered |
