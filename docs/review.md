# opabias review table

The design review of the architecture found D1 to D8 (the design review, by finding).
Each is listed with the test or run that covers it in this project, or the part not
built yet that will. Figures are from `signoff run signoff/opabias.toml` (the five
signoff corners, schematic netlists) as named in the README's results; rows named here
are rows of `signoff/opabias.toml`.

| id | finding | covered by | state |
|---|---|---|---|
| D1 | untrimmed current centred too low | I0(tt) set to 10.5 uA in weak inversion (ref bench: i0_ua 7.35 to 14.33 uA, ic_mn1 at most 0.088 over the five corners; row ref_weak_inversion bounds it at 0.1); cal prints the code at every corner and the row trim_in_range bounds RANGE at 0; the RTL bench ends an always-high and an always-low comparator at 0 and 127 with RANGE | partly: the spread bench (20 PVT corners with both resistor extremes, implied code 8 to 108) and the 30-seed trim at ss_cold and ff_cold are not built or run (pending: spread_bench) |
| D2 | headroom at ss_cold with regular PMOS diodes | every PMOS diode that stacks with NMOS is pfet_01v8_lvt; the sinks bench prints margin_mv (least vds - vdsat on the sinks' path) at the five corners; cal at ss_cold trims within the row | partly: the op bench over every device at the trimmed code is not built (pending: op_bench) |
| D3 | comparator kickback on REXT as an offset | INN through 100 kOhm and 5 pF; the comparator's input gates are sampled and held, so the strobe barely reaches either pin; row cmp_pin_vs_ideal (trip point with the pin against an ideal source, at most 0.5 mV) at the five corners; cal prints kick_mv | covered |
| D4 | half-LSB centring had the wrong sense | HALF port on DAC, core and top, off in the search and on with DONE; row rtl_failures (final error in [-1/2, +1/2) LSB for every threshold); row dac_half (0.4 to 0.6 LSB); the trim bench prints err_lsb for each of its 30 samples | covered; the mean of err_lsb over the 30 samples is read off the trim run, not gated |
| D5 | calibration during a slow supply ramp | cascoded reference mirror (two NMOS cascodes on MN2), DAC units and REXT mirror; the locked calibration rows run at tramp = 100 us at the five corners; row dac_drift (DAC output at code 64 from 1.62 to 1.98 V, within 0.1%) | covered (the D5 test names the REXT current; dac_drift reads the DAC's output, ahead of the sinks and mirror) |
| D6 | first decision before the reference has settled | code 64 held during the 32-cycle wait; the startup bench prints t_settle_us (0.1%) with the buffer's VBP load, both ramps; row strobe_residue: REXT at each strobe against the operating point at that strobe's code and VDD, at most 0.15 LSB | covered: strobe_residue met at the five corners, both ramps |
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
   in the five corners (ss_cold and ff_cold high, ss_hot and ff_hot low); the sizing
   script that is to take them is not written yet (pending: sizing_script).
2. **RST_N had no release window.** A power-on reset that released below 1.62 V would
   search on a starved trim path; one released late would end past 40 us. It held for
   the plan: the benches released exactly at t0 only. Fixed: the port's rule is release
   no earlier than t0 (VDD first at 1.62 V) and no later than t0 + 11 us (SAR RTL header,
   README ports); the early end is the locked rows' own release, and the rows
   trimmed_current_late_release and calibration_time_late_release run cal with the
   release at t0 + 11 us, both ramps, at the five corners. The late end leaves 0.1 us
   to the 40 us bound (DONE at t0 + 39.9 us).
