# opabias design notes

Each design failure met while building the IP: what was seen, its cause, its fix. Newest
last within each part.

Where the figures come from. In the parts up to "Layout of the core", a figure after
"Fix:" is one that the first landing's run printed, `signoff run signoff/opabias.toml` of
2026-12-25 (schematic netlists, the five corners), unless it is marked "(design run)" or
names its own run; the design has changed since in places (the buffer's sizes, the mirror
unit, the sinks and the REXT mirror, the drawn core), and the README's results are those of
the latest run. From "Layout of the core" on, each figure names its run. "(design run)"
marks a figure read at the time off a `signoff sim` run of one bench, which a full run
does not print, or which belongs to a design since changed; those were not repeated. The
figures of each failure itself are from the design runs that showed it.

## Comparator (opabias_cmp)

- **Decisions not monotonic in INP; trip points with the pin and with an ideal source
  3.7 mV apart.** The tail was four 0.42/8 devices in series with the pair's common
  source floating near 0.8 V; the pair's gate charge (about 20 fC) dipped INN only when
  INP came from an ideal source. Fix: the pair's gates are sampled onto 0.3 pF and held
  during the strobe, one 0.42/4 tail, the common source precharged to VDD.
- **A 3 mV dip on the pin when CLK fell.** The input switches reconnected while the
  common source was still low and the channels still held the gates' charge. Fix: the
  common source precharged to VDD and the reconnect delayed about 14 ns by an RC
  (100 kOhm res_high_po into 0.2 pF): the dip is now 0.05 mV.
- **The bench saw a 1 mV hysteresis that the circuit has not.** With 2 to 5 ns time
  steps the latch's regeneration was not resolved. Fix: at most 0.2 ns during strobes
  (cmp and trim benches); 0.05 ns moves the trip point by less than the search's step
  (design run).
- **The SR latch started metastable.** Its operating point with both inputs high is
  symmetric, so the first strobes read an undefined OUT. Fix: the benches start it with
  `.ic` at OUT = 0 (a bench statement; the block has no ideal element).
- **REXT residue at the strobe over budget (0.177 LSB at tt, 0.185 at ss_cold).** With
  CLK low the comparator put 0.36 pF on the pin (its 0.3 pF hold capacitors and the
  gates), so REXT's time constant was 0.535 us. Fix: 30 fF hold capacitors: 87 to 98 fF
  on the pin (cmp bench, cin_ff, five corners), residue 0.13 LSB at tt and ss_cold (cal,
  tramp 1 us).
- **Without hold capacitors the decision took 100 to 131 ns.** The held gates sagged
  0.43 to 0.51 V as the channels formed: their own off-state capacitance (about 57 fF)
  is small against the channel charge. Fix: the 30 fF holds: 37 to 68 ns.
- **An lvt input pair missed the offset budget** (sigma 1.78 mV over 30 seeds, against
  1.5; design run of the cmp bench at tt). Fix: the regular nfet_01v8 pair kept
  (2 x 9/2 a side): sigma 1.04 mV in that design run with 0.3 pF holds; with the 30 fF
  holds, 1.13 mV over the trim bench's 30 samples (row cmp_offset_sigma; the offset
  there is taken with INP through the pin).

## Buffer and sinks (opabias_buf, opabias_sinks)

- **The buffer was judged at the wrong bias (second review, case 1).** The kick and ac
  benches fed the buffer an ideal 10.5 uA, but its bias is VBP, the untrimmed I0
  (0.72x to 1.38x of tt). Fix: VBP from an opabias_ref instance in kick, ac and sinks;
  the buffer current is then 92 to 178 uA over the corners (kick bench, ibuf_ua).
- **Tail headroom at ss_hot.** With the real bias the tail had 46 mV over Vdsat. Fix: the
  bias unit's W/L from 4 to 8: 67 mV.
- **Phase margin at the hot corners 60.5 to 61.7 deg.** The nulling resistor (2 kOhm) put
  the zero too high to offset the output pole with the line load. Fix then: Rz about
  2.9 kOhm (about twice 1/gm2): 68.4 to 79.9 deg (design run). The Miller capacitor
  and its resistor were later replaced (next two notes).
- **A ramp offset on the line: 0.49 LSB of REXT residue at the first strobe of the
  100 us ramp (cal, tt).** The Miller capacitor ran from D2, a PMOS Vsg under VDD that
  follows VDD while OUT holds, so a ramp drew Cc x dVDD/dt (60 nA at 20 mV/us) from the
  first stage: an offset of 0.25 to 0.42 mV over the corners while VDD still rose.
  Fix: cascode (Ahuja) compensation: Cc from OUT to X2, the source of an NMOS cascode in
  the pair's D2 branch, a node set from VSS. The offset change under a 20 mV/us ramp is
  4.7 to 9.5 uV over the five corners (sinks bench, ramp_offset_uv) and the residue is
  0.060 to 0.139 LSB over the five corners and both ramps (row strobe_residue; both from
  `signoff run signoff/opabias.toml`, 2026-12-25).
- **With cascode compensation the gain margin fell to 11 dB.** The line's 5 to 7 pF on
  OUT and X2's pole through the cascode made a complex pair near 60 MHz with damping
  about 0.1; |T| peaked to -6 dB at 50 MHz. Fix: a damper on D2 (about 7.1 kOhm
  res_high_po in series with 0.5 pF to VDD, not VSS, so a ramp draws nothing through
  it): gain margin 20.6 to 23.9 dB, phase margin 67.1 to 75.1 deg over the five
  corners (ac bench, same run).
- **REXT mirror cascode at ff_hot with 51 mV of margin.** The lvt cascode's Vsg falls to
  0.32 V. Fix: the self-bias resistor from l=16 to l=14, sharing the margin with the
  mirror device: 65 mV (XPCD, ff_hot) and 72 mV (XPD, ss_hot), sinks bench margin lines.
- **An 8 mV kick on VCN, settling in 56 ns at the hot corners.** The column cascodes'
  gate-drain overlap. Fix: cascode W from 8 to 4 (Vdsat at most 119 mV): 4.1 to 4.4 mV,
  settling in 21.5 to 30.5 ns (kick bench, kick_vcn_mv and vcn_settle_ns).
- **Phase margin read 1 deg optimistic.** The loop break left the input gate off the
  output node. Fix: Middlebrook's double injection, checked on a circuit with a known
  answer (design run; that check is not kept as a test).
- **A failed measure could leave a default figure in kick.** Fix: every measure starts
  from a sentinel, and a run with one that did not fire prints no figure and exits 1.

## SAR and d_cosim

- **d_cosim could not find the library under a path with capitals.** ngspice lowers the
  case of an unquoted string. Fix: the `simulation=` path stays in double quotes.
- **The d_cosim smoke bench read zero bit levels.** v(vdd) was not saved, so the levels
  could not be scaled. Fix: v(vdd) in `.save`.
- **The RTL bench's HALF check failed on thresholds exactly on a code.** A target on a
  code boundary gives the +1/2 LSB end of the interval, which the [-1/2, +1/2) bound
  excludes. Fix: the thresholds lie off the code grid, as a real current does.

## Benches

- **cal: `meas ... at=` the last time point is out of interval.** Fix: end values are
  read from the last point of the vector.
- **trim: a vector named like a node.** After an analysis, `let code = ...` wrote the
  node `code`'s vector of that plot, so the search read back the code source's own
  voltage. Fix: the search's state has names no node has, made before the first
  analysis (in the constants plot, which every later plot shares).
- **trim: a DC sweep of all 128 codes of the whole top took about 1 s a point.** Newton
  fails at every point and gmin stepping finishes it; the cascoded master diode of the
  sinks causes it (replacing its cascode by a resistor converged in 1.4 s for the whole
  sweep; the core alone converges at once). Fix for now: the trim bench simulates only
  the codes that the search visits (seven trials, the chosen code with HALF, its step);
  the 128-code sweep stays in the dac bench; the trim bench's own sweep is pending
  (signoff/pending, trim_sweep).
- **A failed measure or operating point could leave an old value (found in review).**
  In cal the strobe loop's measures, and in trim each trial's measures, kept the
  previous strobe's or trial's vector when one did not fire; an operating point that
  does not converge leaves an empty plot, and a `let` from it keeps the old value
  silently (tried on a small deck). Fix: in cal, trim and sar_smoke every measure and
  every operating point's reading starts from a sentinel and is checked; the run then
  prints no figure and exits 1. trim also fails on "DC solution failed" in its log.
- **The startup bench's VBP load was out of date (found in review).** It still copied
  the buffer's first bias diode (w=4) and lacked its cascode-gate copy (16 units).
  Fix: both copies as in opabias_buf: t90 0.73 us at ss_cold, 1 us ramp (was 0.72).
- **cmp: figures lost after a later transient.** Vectors made with `let` after a `tran`
  belong to that run's plot and vanish at the next one. Fix: the comparator bench makes
  its state before any analysis (as the trim bench does).
- **The whole `signoff run` took 67.5 minutes (spec 55 minutes, faults 12), against the
  architecture's 40 for all of CI.** 26 cal runs of 8.4 to 16.9 minutes each with eight
  at once (295 CPU-minutes of 425). Cause, read off one tt run timed line by line (292 s
  alone): each 0.2 ns breakpoint makes ngspice cut its next step to a tenth of the gap, so
  a 260 ns window costs about 5000 steps; the seven strobe windows were most of the
  transient's 113 s, and the eleven trip trials (each an operating point and a 0.52 us
  transient at 0.2 ns from 190 ns) took 155 s. Fix: windows of 125.6 ns from 10 ns before
  the strobe's clock edge (the latch decides 37 to 68 ns after CLK rises; the check covers
  the first 100 ns), trials as in the trim bench (strobe at 20 ns, 0.2 ns steps
  throughout) read at the strobe's end, where the SAR takes OUT, and the bisection over
  998 to 1002 mV (every trip point of that run lay within 0.02 mV of VREF): 123 s for the
  same figures at tt (code, current, t_cal, settle and trip point equal; design runs of
  the run folder's deck). The late-release rows keep the 1 us ramp alone (the supply has
  settled by t0 + 10.9 us on either ramp; in the 67.5-minute run the 100 us ramp read
  the 1 us ramp's current and time at each corner, 9.978 to 10.016 uA and 39.53 us).
- **Trip trials cut to end at the strobe's end stopped at their last point.** Ended at
  220 ns (on CLK's falling edge) or 216.3 ns, 7 of the trim bench's 30 samples and the
  cal runs at tt failed with ngspice's "Timestep too small ... timestep = 2.5e-22" at the
  final time, though every measure had fired (design runs). Cause not found in ngspice's
  stepping. Fix: the trials run on to 310 ns as before (the form every earlier trim and
  cal run passed with); OUT is read at 215 ns, at the strobe's end, where the SAR takes it.
- **cal's kick_mv read the next trial's step, not the kick.** Its window ran 400 ns from
  the strobe, and the decision's code reaches the DAC 200 ns after it, so REXT's move to
  the next trial (tens of mV) was taken as the dip. Fix: the window ends 190 ns after the
  strobe's rising edge.

## Layout of the core

Figures after "Fix:" are from `signoff run signoff/opabias_core.toml` of 2026-12-25 (the
core drawn by `layout/opabias_core.py` and extracted by Magic, capacitance only) unless
marked "(design run)": a `signoff extract` of the core, or the schematic core with the
extracted wiring capacitors added, run through the startup bench at tt.

- **LVS found 1008 nets against 78.** The cascode array's stubs started at the outer
  edge of their contact rows and ran away from the mcons, so no cascode reached its
  tracks. Fix: a stub starts on the far side of its contact and runs across it to the
  track.
- **4233 via1 enclosure errors (via.5a).** The stubs ended 0.055 um past the via on
  three sides. Fix: a stub ends 0.09 um past its via.
- **Latch-up rules (Magic's LU.2, LU.3): 2640 p-diffusions farther than 15 um from an
  n-tap, 942 n-diffusions from a p-tap.** The arrays are 100 to 131 um wide and had taps
  only down their left side. Fix: a tap row (li only, crossed by the met1 stubs) in each
  gap between array rows and in each routing channel, joined to the strips on the left;
  the implants are drawn a row at a time, abutting the tap rows' implant.
- **Implant spacing (lvtn.2, psdm.1) between the cascode and mirror arrays, 0.3 um.**
  Fix: the same per-row implants.
- **Gate contact 0.23 um from the p-diffusion (licon.9 + psdm.5a needs 0.235).** Fix: the
  mirror unit's poly runs 0.49 um left of its diffusion and the contact sits 0.24 um away.
- **Tap rows' first licon 0.13 um from the strip's (licon.2).** Fix: a tap row's licons
  start one pitch into the row.
- **t90 of 5.93 us at tt, 1 us ramp, with the first extracted core (schematic: 0.26 us).**
  The start-up node SU carried 77 fF of wiring against CSU's 100 fF, so the ramp no
  longer lifted it enough to turn MS1 on; and VNC, which must stay low until the loop
  runs, coupled 76 fF to P2 and 42 fF to VBP, which follow VDD in the ramp, so MS3 held SU
  down. The schematic with the extracted capacitors read the same t90 (5.92 us), 30 fF
  more on SU alone gave 1.17 us and 77 fF 4.33 us (design runs). Fix: SU's devices
  (MS1, MS3, MS4, the end of MS2) at the right end of their rows by the bus, CSU between
  the rows next to them, SU's tracks beside blank slots and its trunk beside blank
  columns: 19 fF; VNC and VNC2 between VSS shield tracks and beside blank columns: VNC
  couples 127 fF to VSS, 27 fF to VBP, under 5 fF to P1 and P2. t90 0.40 us at tt (design
  run).

The core redrawn for the redesigned reference (its own mirror MP1:MP2, the DAC's bias
diode of 254 units, the wide-swing cascode bias, the power-down devices); design runs of
`signoff run signoff/opabias_core.toml` and `signoff extract` while it was drawn:

- **MC1 (127 fingers of w=0.42 l=2) would not split into equal strips (127 is prime).**
  Fix: 32 fingers across 4 strips, the bottom strip a finger short; the schematic keeps
  m=127 with the drain area and perimeter as drawn.
- **t_settle at tt (1 us ramp) rose with the first drawing: P1, the reference's inner
  node (MP1's drain, MC1's source), carried 290 fF of wiring, and the loop rang after
  start-up.** Fix: the cascodes grouped by net, MP2's drains tied to the gate bar inside
  the array, P1's tracks with a blank slot beside them and its trunk beside blank columns;
  the core's run then read t_settle 2.82 to 2.97 us (1 us ramp) and 2.99 to 3.30 us (PD),
  SIGNOFF PASS.

## Buffer sizing script (sizing/size_buf.py)

Figures from the recorded run of `make size` (docs/sizing-record.md, 2026-12-25 18:41 UTC,
8 workers, 9.2 minutes; a first run at 15:30 UTC on 3 workers, 27.3 minutes, chose the
same sizes in the same counts) and from `signoff sim` of the ac and kick benches
with its sizes (out build/signoff/sizing.BENCH_CORNER), unless marked.

- **The buffer was sized by hand.** Fix: sized by the script, by corner pruning over the
  40 corners: typical alone gave a sizing that failed 14 of the 40 (tail headroom at the
  hot low-resistor corners, 27.5 mV; offset at the hot high-resistor ones, 0.98 mV); one
  round on the worst corner of each of 3 k-means clusters plus typical passed all 40, in
  553 simulations against 1680 for the same search on all 40 corners at once (ratio
  3.04). Chosen: tail 8 copies of the bias diode, second stage 46, etc. (the block's
  comments). Over the 40 corners: phase margin 66.4 to 74.4 deg, gain margin 18.2 to
  22.7 dB, buffer current 145 to 146 uA scaled to I0 = 10.5 uA, systematic offset at most
  0.497 mV (trimmed out: the offset is inside the loop), least tail margin 64.4 mV. The
  first passing sizing is not an optimum: against the hand sizing it draws 16 uA more at
  tt.
- **41 ngspice processes alive at once.** The first cut kept one process a corner for the
  whole run, at most --workers of them busy. Fix: at most --workers processes live, one
  thread and one run folder each; a process holds one corner, loaded once, and takes
  sizes by alterparam and reset, and moves to another corner only when its corner has no
  job left in the batch (a load costs 0.4 s with the kit's continuous model files against
  about 2 s a simulation; 250 loads in the recorded run). This departs from "each corner
  one process" to hold the process count to the workers.
- **The record went stale as soon as the chosen sizes were written into the block.** Its
  digest covered blocks/opabias_buf.sp whole. Fix: the digest is the buffer's circuit
  with the knobs' sizes as parameters and comments left out.
- **A test skipped itself without ngspice.** A check that cannot run must fail. Fix: no
  skip.
- **VBN settling does not tell sizings apart.** The column step moves VBN's far end by
  0.62 to 0.73 mV, inside the 2 mV band, so t_settle_ns reads 0 even at 15 deg of phase
  margin (design run); VCN is not driven by the buffer (21.6 to 30.7 ns whatever the
  sizing). Both stay as metrics; phase and gain margin carry the loop's stability.
- **The rerun after the buffer's bias moved to VBPR first stopped on a device name.**
  measure.sp read I0 from the old reference's 127-unit device (xref.xmp2a), which the
  redesign removed. Fix: I0 is half the current of the DAC's 254-unit bias diode MD.
  The rerun then stopped in its all-corners search: at one corner ngspice printed
  cursor-control bytes (ESC [A, ESC [C, as a line editor redraws a long line), which the
  reader rejects, as it must an unparsed line. Not fixed: the cause (which command, and
  why in pipe mode) was not found in a 3000-command pipe test that printed none; the
  record stays the earlier run's (signoff/pending).

## Review of the first landing (R1 to R5)

Figures of these notes: design runs as marked, and the run named in the README's results
for the rows named.

- **DAC steps under mismatch: up to 0.98 LSB over the 30 samples (R3).** The w=0.42 l=8
  mirror unit has a 3.2 % current sigma (150 draws of the kit's mismatch at tt, design
  run), so the MSB carry's DNL sigma was 0.36 LSB against the 0.45 LSB budget. Fix: the
  unit is two pfet_01v8_lvt w=0.84 l=12 in series (1.05 % a unit, DNL sigma 0.12 LSB by
  the same estimate); `mult` on every DAC cascode and switch. A 0.42-wide stack matched
  as well but needed 0.19 V more Vsg at ss_hot, where the NMOS cascodes and the DAC's
  cascodes then left saturation at 1.62 V. Row dac_dnl_mismatch holds each of the 30
  samples to 0.45 LSB.
- **The larger unit slowed start-up: t90 4.9 us at ss_hot, 3.3 us at ss_cold (design
  runs, startup bench, 1 us ramp).** VBP carries about 70 pF of mirror gates and VBPC
  3 pF of cascode gates. Fix: MS1 w=0.7 l=1 (was w=0.42 l=2); a second start-up device
  MS4 pulls VBPC down while SU is high, so the cascodes conduct as soon as VBP falls; the
  VBPC branch at 3.9 uA into 100 kOhm (was 1.3 uA into 300 kOhm: RC 0.3 us, was 0.9 us).
- **A column 0.97 % off REXT at ff_hot with no mismatch; REXT over ITRIM spread 0.968 to
  1.032 over the 30 samples (R1).** The REXT mirror's output drain (REXT, 1.0 V) sat 0.3
  to 0.5 V under its diode side, with L=0.5 cascodes and the mirror device at the edge of
  saturation; the sinks (64 um2) and the mirror (256 um2) were too small for +-4 % at
  3 sigma with the other errors. Fix: sinks W=20 L=5 (100 um2), REXT mirror W=96 L=6
  (576 um2) with W=48 L=1 cascodes and a larger self-bias resistor: a column against the
  replica 0.71 % sigma, REXT against the replica 0.57 % (30 samples at tt, design runs);
  col_rext_err_pct 0.55 % at worst over the five corners (sinks bench). Rows
  column_current (cal, five corners, both ramps) and column_current_mismatch /
  column_current_sigma (trim, 30 samples).
- **The cal bench could not resolve a latch decision (R5).** Its steps reached 20 ns; the
  latch needs 0.2 ns. Fix: breakpoint sources every 0.2 ns from 10 ns before each strobe
  for 260 ns (and in the trip-point trials), with a check of the step in each window;
  the final current against the comparator's own trip point, found in the same run by
  bisection of the pin's level, is printed as final_err_lsb (row final_error, within
  0.65 LSB).
- **The late end of the RST_N window held only at one clock phase (R4).** Released just
  after a clock edge, the SAR's first edge comes a cycle later and DONE at t0 + 40.003 us
  for a release at t0 + 11 us. Fix: the window's late end is t0 + 10.9 us (RTL header,
  README ports), and the late-release rows run with the clock shifted so that a rising
  edge comes 2 ns before the release (phase = 1).
- **The startup bench's ITRIM load was the old master (found in review of this
  change).** When the sinks grew to W=20 L=5 for R1, the bench's master-sized diode
  stayed at w=8 l=4. Fix: w=10 l=5 m=2, as XMS: t90 and t_settle move by at most 0.05 us
  (`signoff sim signoff/opabias.toml startup` at the five corners, both ramps; t90 2.48 us
  at worst, ss_hot, 1 us ramp, as before).

## The drawn core in the whole circuit

- **A cal run on the extracted core ran 27 minutes and ended with no figure (3.5 minutes
  on the schematic).**
  Magic extracts every unit of the arrays as its own transistor: 2,708 instances against
  the schematic's 58 groups. Fix: `make core-netlist` joins transistors of one model and
  size whose four terminals share nets into one instance with m=N mult=N
  (layout/merge_units.py: 109 instances), all 1,598 extracted capacitors kept; signoff
  simulates it as the core's `extracted` netlist and matches it against the schematic
  (LVS) and against Magic's capacitance. The kit's mismatch divides by sqrt(l w mult), so a
  joined group draws the mismatch of its summed area, as in the schematic. A cal run
  (tt, 1 us ramp, late release) then takes 4.3 minutes; startup_time reads 2.48 us at
  ss_hot on both netlists (`signoff run signoff/opabias_core.toml`, 2026-12-25).
- **The dac bench's sweep fell to gmin stepping at every code (90 s at tt on the
  extracted core).** signoff runs ngspice in HSPICE compatibility (ngbehavior=hsa), where
  every point is solved from scratch; `.option rshunt=1e12`, itl1, KLU, noopiter and
  nodesets on VBP and VBPC did not help there (design runs of the bench's deck; outside
  that mode, rshunt brought the `dc` sweep to 10 s). Not fixed: the bench runs one
  checked operating point a code (60 to 80 s a corner, the run named in the README's
  results), and the 30-sample DAC sweep is the trim bench's, which starts every point
  from the sample's own levels (trim and op benches, below).

## Strobe residue under the slow ramp (R2)

- **0.180 LSB at ff_hot with the 100 us ramp, strobe 1 (code 64, VDD 1.80 V rising at
  19.8 mV/us), against the 0.15 LSB budget** (cal, schematic core, design run
  build/signoff/lead.cal_ffh; 0.195 in the review's run, before the 0.2 ns steps).
  Cause: at code 64 the hot corners put about 1.5 V on REXT; with VDD still at 1.80 V the
  REXT mirror's output pair (XPO, XPCO) has about 0.3 V and leaves saturation, so REXT's
  current follows VDD and the pin's 0.5 us time constant lags the rising supply (a lag of
  2 mV at 19.8 mV/us means REXT moves about 0.2 V a volt of VDD there: inferred from the
  residue, not measured). With VDD settled (1 us ramp) the same strobe reads 0.05 LSB at
  tt. Attempts, each a design run of cal at ff_hot, 100 us ramp (1 to 3 with the cal
  bench before its 0.2 ns steps, where the same design read 0.165 LSB):
  1. REXT mirror W=128 L=6 with W=64 L=1 cascodes (more width, less Vdsat): 0.27 LSB, the
     larger gates slow the code step into REXT.
  2. W=192 L=6 with L=1 cascodes: 0.21 LSB; 3. the same with L=2 cascodes: 0.21 LSB.
  4. The cascodes' self-bias resistor from l=18 to l=12 (less drop across XPO, more left
     for the cascode): strobe 1 improves to 0.138 LSB, but strobes 2 and 3 reach 0.213 and
     0.151 LSB, and XPO keeps only 0.6 mV over Vdsat at ff_hot (sinks bench, margin_mv;
     col_rext_err_pct -0.96 %, was -0.56 %).
  Best figure on the schematic core: 0.180 LSB (the design as it stands).
- **On the extracted core the residue grows: 0.069 to 0.264 LSB over the five corners and
  both ramps, five of the ten runs over 0.15 LSB** (row strobe_residue, the run named in
  the README's results; the worst at ff_cold, 100 us ramp, strobes 1 to 4 at 0.16 to
  0.26 LSB). With the same buffer on the schematic core ff_hot reads 0.180 as before
  (design run), so the drawn core's wiring causes the rest: the reference settles more
  slowly. At ff_cold with the 1 us ramp the first strobe (code 64, VDD settled) reads
  0.203 LSB, and the startup bench's t_settle_us (to 0.1 %, extracted core) is 9.09 us
  at ff_cold against the first strobe at 9.3 us after t0. The architecture's remedy is a
  longer wait before the first decision (D6), which the RST_N window's late end (t0 +
  10.9 us, R4) leaves no room for inside the 40 us row; not changed in this issue. The
  row stays unmet on signoff/pending (opabias:spec:strobe_residue) with that figure.

## Headroom at the hot corners (op bench, D2)

- **The op bench finds devices of the reference out of saturation at the hot corners:**
  XMB3 (the VBPC sink's cascode) at -233 mV at ss_hot, the VBP diode's cascode XMC2 at
  -139 mV at ff_hot, and MN1's cascode XMNC1 at about -10 mV at both (op bench on the
  schematic core, build/signoff/benches.op; the same within 0.2 mV on the extracted
  core). The REXT mirror's XPD keeps only 41 to 42 mV over Vdsat at the same two corners,
  also under 50 mV; it is not part of the attempts below. Cause (reference, corrected at
  the review of the finished specification, F2): VBPC sits an I x R drop under VBP, and
  that drop is PTAT and nothing else: the VBPC branch carries 6 x 8/127 of I0 = n Ut ln8 /
  R1 through RB, so the drop is about 0.378 n Ut ln8 (RB/R1), 0.31 V at -40 C and 0.47 V
  at 85 C, whatever the resistors' corner (RB and R1 are both res_high_po, so their ratio
  holds). The lvt cascodes' Vsg falls as the die heats, so a PTAT drop cannot fit under it
  at both ends. (The note first gave the cause as res_high_po rising with temperature:
  that is not the mechanism, since R1 rises with RB.) Attempts (design runs of the
  op bench on the schematic core, RB's length, all five corners):
  1. RB 70 kOhm: ff_hot -26 mV (XMC2), ss_hot -146 mV (XMB3).
  2. RB 50 kOhm: ss_hot -76 mV (XMB3), ff_hot -12 mV (XMNC1), ss_cold 43 mV (the DAC's
     fixed group, XMUFB), tt 53 mV.
  3. RB 35 kOhm: ss_hot -32 mV and ss_cold 8 mV (XMUFB), ff_hot -13 mV (XMNC1), tt 6 mV
     (XMP2B).
  A smaller drop moves the failure to the mirror units at the cold corners, and XMNC1
  misses at ff_hot whatever the drop. The fix needs a VBPC that follows the cascodes'
  Vsg rather than a PTAT drop, and a lower VNC when hot; that is a change of the
  reference's bias and of the drawn core, made with the reference's redesign (next part,
  "The reference redesigned").

## Spread bench

- **The path from ITRIM into REXT is not linear at 1.62 V, 85 C, R low.** The current
  into REXT at code 51 is 4.5 % under I0 there (13.585 against 14.221 uA at tt, 1.62 V,
  85 C; `make spread`, docs/spread-record.md), and the SAR's code lands 3 to 4.5 codes
  under the one I0 alone implies. Cause: the reference's VBPC sink and cascodes short of
  headroom at the hot corners (previous part). The trim loop holds REXT all the same
  (trimmed_current at ss_hot 9.951 uA); the implied code stays within 8 to 119 at all 40
  corners.

## Trim and op benches on the extracted core

Figures from `signoff sim signoff/opabias.toml trim --corner tt -j 2 --out
build/signoff/trim2.all` (30 samples, extracted core) and from the op bench's runs
(build/signoff/op2.CORNER, and op2.sch_CORNER on the schematic core), unless marked.

- **The trim bench's 128-code sweep took 160 s a sample.** ngspice's `dc` sweep fell to
  gmin stepping at every HALF-on point (about 1.1 s each). Fix: one operating point a
  code, ITRIM forced at its code-51 level so the rest of the top stays put.
- **Signoff runs ngspice in HSPICE compatibility (ngbehavior=hsa), where each operating
  point is solved from scratch; in some draws Newton failed at every point** (7 of 30
  samples at about 150 s on the schematic core; 479 s for one sample on the extracted
  core). Fix: two passes of one deck with the same header, so the same draw: the first
  solves the whole top at code 51 and prints every node; the second starts every point
  from a nodeset of each node (the comparator's nodes and the DAC's code-dependent nodes
  left free) and makes the figures. The second pass checks REXT and ITRIM at code 51
  against the first (within 0.5 mV; seen: under 33 uV). 45 to 62 s a sample, no point
  to gmin stepping in any of the 30. Half of a sample is the comparator's nine one-strobe
  trials at 0.2 ns steps, left as they are: they are the measure.
- **The op bench named devices by their schematic paths**, which the extraction renames.
  Fix: a command bench (benches/op.py) runs benches/op.sp twice: the first writes the
  flattened netlist, the second solves the trimmed code and prints vds and vdsat of every
  MOS; op.py orients each device by its current (the extraction swaps drain and source)
  and leaves devices out by rules on their nets and model, each with its reason in its
  header (stack source sides, dummies, switches, logic, start-up, the comparator, the
  sinks' XVB). Schematic and extracted cores give the same 75 devices and margins within
  0.22 mV (tt 77.20 mV both; ss_hot -232.8 / -232.7; ff_hot -138.8 / -138.8).
- **The first op cut flagged every series-stack top device (-200 mV at tt).** The
  source-side halves of the two-device mirror units are in triode by design. Fix: each
  stack is judged at its drain-side device.

## The model bench (benches/model.py)

- **The path gain as one line over all 128 codes put the model 3 codes off at the hot
  corners** (first runs, `signoff sim ... model` at ss_hot and ff_hot, 20:05 UTC: model code
  9 and 10 against the transistors' 12 and 13; tt, ss_cold met). Cause: at ss_hot and ff_hot
  I0 is 14.3 uA, so the upper codes would put 1.6 to 2.3 V on REXT, beyond what the REXT
  mirror can give under 1.62 V; G falls there (0.955 at code 51, ss_hot) and the line fitted
  through those codes tilts near 1.0 V. Fix: the line is fitted over the codes that put
  REXT within +-20 % of VREF, where the comparator's decisions are close and the trim ends
  (32 to 68 codes a corner); the far codes are decided by a wide margin. Refitted from the
  same runs: codes 12 and 13, currents within 0.04 % of the transistors'.
- **ngspice's integrated noise is in V, not V^2**: the first cut took its square root and
  read 16.6 mV for the comparator. Integrating onoise_spectrum^2 by hand over the same
  points gives 0.277 mV at tt, equal to onoise_total itself. Fix: onoise_total is the rms.
  0.277 mV is about the sampled kT/C of the two 30 fF holds (0.37 mV a side, through the
  switches' and pins' impedance); the pair's own noise while it integrates is left out,
  and the bench's header says so.
- **wrdata wrote one row of a 128-long vector made in the constants plot** (its scale is one
  point long), and `set wr_singlescale` is refused there. Fix: the path deck echoes one line
  a code.
- **A note of ngspice's (dynamic gmin stepping, on stderr) landed inside an echoed line**
  at ff_cold, where one code's operating point fell to gmin stepping, and the line did not
  parse. Cause: output and notes shared one file. Fix: the command benches' runner
  (benches/command_deck.py) writes stdout and stderr to two files and reads both.
- **The comparator-swap fault crashed the pin's settling measure** (the swapped top hangs
  the comparator's 100 kOhm and 5 pF reference filter on the pin, a second pole, and the
  check "settled within 0.1 % by 9 us" failed): a crash is no catch. Fix, and a better
  measure: the end points of both settling runs come from operating points (codes 64 and
  96; the pin without and with its 1 uA), so no settled check is needed. Same figures at
  tt (0.0698 and 0.5083 us).
- **At ff_cold every whole-top operating point of the path deck fell to gmin stepping**
  (about 1.9 s a point, 4 minutes for the 129; clean-clone CI run of c8f94c6: the model
  fault's ff_cold run made the faults stage 8.3 minutes and CI 28.9). Tried without effect:
  `itl1=500`, `gmin=1e-15`, `noopiter`, `rshunt=1e15`, and four passes each with the levels
  of its own middle code. Other stepping options (`gminsteps=10`, `srcsteps=10
  gminsteps=0`) converged to points whose ITRIM read off the 10 Ohm strap was wrong by up
  to 3x: rejected. Cause, found by steering sets of nodes on a copy of the ff_cold deck:
  the comparator's nodes, left free as in the trim bench (whose latch is set for its
  strobes). With the comparator idle they hold the same levels at every code; steered
  with the rest (every node but the DAC's code-following ones and the bench's bits), no
  point falls to gmin stepping at ff_cold: the path deck takes 9 s there, the whole model
  bench about 2 minutes at each corner (same figures: ff_cold error 0.0219 against 0.0222 %).
- **The pin's time constant read 0.149 us at ss_hot and 0.418 us at ff_hot** against 0.51 us
  elsewhere (CI run of c8f94c6): it was measured at code 64, where the hot corners' I0 puts
  REXT beyond the mirror's headroom and its output stops looking like a current source.
  Fix: the pin is measured at the code whose REXT lies nearest VREF (from the path deck's
  own run), where the trim ends and the close decisions are made.

- **The row model_current could hardly fail** (found at the review of this change): both
  the model's search and the transistors' hold their current within half an LSB of
  10 uA, so two currents that agree to 1 % say little of the model's transfer (a model
  with its gain 2 % off still lands within an LSB of 10 uA, on another code). Fix: the
  bench also prints the model's current at the transistors' own final code against
  theirs (err_at_code_pct), which neither loop forces, held to the same 1 % by the
  project row model_current_at_code; model_code stays the sharper of the locked two.

## The SAR through OpenROAD (flow/)

- Padding by `get_lib_cells` stopped detailed placement (DPL-0039: a Liberty cell object,
  three with three corners). Fix: the master's name is given.
- The flow's POST_FINAL_REPORT hook is sourced inside one of its procedures: the report
  file's handle was local and the next procedure failed. Fix: a global handle.
- The RTL bench on the routed netlist with UNIT_DELAY=#1 failed 12 "asynchronous reset"
  checks: the bench looks 1 ns after RST_N falls, the flops' model delay. A race of the
  bench, not the netlist. Fix: UNIT_DELAY=#0.1, failures 0; one NAND2 swapped for a NOR2
  in a copy gives 903 failures, so the run does see the netlist.
- Icarus 13 returned 2 for `$countones(a | b)` of two zero 11-bit vectors; the reset test
  counts with a loop.
- The RTL and reset benches' two make recipes, folded into one canned recipe, first ran
  with `$$$$` for the shell's `$`: make's call already halves `$$`, so the shell read its
  own process id ("Illegal number: 952rc"). Fix: `$$` inside the define; both benches
  rerun (4093 and 11 checks passed, the keep-sense fault still 1756 failures).
- This OpenSTA ignores `set_power_activity -pins` on register outputs: the search's own
  current is not reported, only the state after DONE (the supply current row's state).
- The slow corner is ss_n40C_1v60: at 1.60 V the cold view is slower than the hot one
  (setup slack 96.29 against 96.84 ns on one routed block).
- **The logic does not draw only leakage after DONE** (the architecture's supply budget says
  it does): the clock keeps running into 19 flops and a three-buffer tree, 6.33 uW at
  typical, 5 MHz, data still: 3.52 uA from 1.8 V (flow bench). Small against the 400 uA
  row; the datasheet adds it to the analog supply current. Gating the clock with DONE
  would remove it; not done (a design change no row asks for).

## The error-and-noise model (model/)

- The model's first tie rule dropped the bit at REXT equal to the trip point; the
  comparator gives OUT = 1 only when INP > INN and the RTL bench keeps a bit on a tie.
  Fix: cmp = 1 when REXT > trip. Off the code grid the two agree.
- A test's expectation took the architecture's e^-5.5 residue (the pin's pole alone) and
  failed with the second pole of the trim path; the test states the residue by hand for
  the case it sets up. The model keeps both poles (tau_line 0.07 us at tt against the
  pin's 0.51 us, model bench).
- Not in the model, for want of a parameter from a block bench: the reference's own
  settling after t0 (9.1 us at ff_cold against the first strobe at 9.3 us, the open
  strobe_residue row), the supply ramp during the search (D5) and the comparator's kick on
  REXT. The model bench compares at the 1 us ramp, where these are small.

## The datasheet's benches and plots (drift, docs/plots.py)

- Temperature under signoff's HSPICE compatibility: `dc temp` and `option temp` with `op`
  both work; every point is solved by gmin stepping (about 1.3 s): 12.5 C steps, 33 s.
  With `noopiter gminsteps=0` or `klu` the sweep's points fell back to the transient
  operating point and read wrong (0.848 V against 0.885 V on REXT at -15 C). Fix: the
  default sequence.
- The first cal run with a wrdata line printed no figure ("Option 'singlescale' not
  possible": the code vector, made of comparisons, has no time scale). Fix: it is written
  as c + 0 x v(vdd), on linearize's 5 ns grid (0.9 MB), and the deck returns to the
  transient's own plot for its measures; every printed figure equal to before (cal, kick,
  ac at tt against the clean-clone run of ab9f2ee).
- The SAR's rule on operating points stood in two decks (spread, drift); it is one file,
  benches/sar_rule.sp, which both include in their .control sections.
- The first tables from a CI run said "five corners" for the flow's rows and split the
  core area's "where" into words: signoff runs a bench with no_corners once under each
  corner's name, and names a layout figure's place in words. Fix: the tables script
  marks a no_corners bench's rows as such and prints any other place as it stands.

## The reference redesigned (review of the finished specification: F2, F4, D6)

Figures are design runs of one bench (`signoff sim ... --schematic` unless "extracted" is
said) at the time, on the circuit as it then stood; the final figures are the run named
in the README's results.

- **A cascode bias that tracks Vsg: the first cut's diode-side cascodes left saturation at
  ff_hot (-115 mV, XMDC; -104 mV, XMC2).** VBPC came from a wide-swing stack (a unit
  cascode on MLB, a long device in its linear region), and the DAC's diode and the
  reference's P2 were low-voltage cascode diodes (the line at the cascode's drain). Cause:
  at ff_hot a unit's Vsg is only 0.68 V, and it had to hold the stack (0.44 V: the triode
  half A plus the drain-side half's Vdsat plus 50 mV) and the cascode's Vdsat (0.21 V at
  w=0.42 l=2) plus 50 mV: no window. Wider cascodes (w=0.84 l=1, Vdsat 0.13 V) opened one
  40 mV wide, too narrow for MLB's drop over the corners. Fix: each diode at its own
  drain (the line at the unit's drain, no cascode in the diode), so no cascode has to fit
  under a Vsg; the stacks' depth is then bounded only by the DAC's output side.
- **The split lines (the reference's own VBPR, the DAC's VBP from a diode fed by MN3)
  first started in a relaxation oscillation at ff_cold (ITRIM 0.9 to 35 uA every 3 to
  4 us).** Cause: VNC and VNC2, the NMOS cascodes' gates, came from copies on the DAC's
  line, and MN3 fed that line from the reference: a second loop through the cascodes'
  gates, which collapsed whenever the DAC's line rose (its copies starved VNC2, MNC2B
  choked, VBPR rose). Fix: VNC and VNC2 from copies on VBPR, so the reference holds its
  own cascodes' bias.
- **After the start-up released SU the reference fell back towards zero current and
  started again 3 us later (ss_cold, t90 5.7 us).** Cause: VNC was a copy of MNC1 over a
  resistor (I x RV, PTAT, chosen so MN1's drain would track its weak-inversion Vdsat);
  at a few % of I0 that level collapsed, the pair's drains went into triode and the loop's
  restoring current near zero was a few nA. Fix: VNC from a strongly inverted lvt diode
  (w=0.84 l=2), which holds MN1's drain at 115 to 180 mV down to low currents, and MNC2
  eight times MNC1's width, so MN2's drain sits n Ut ln8 higher, over NS. t90 0.1 to
  0.5 us, t_settle 2.6 to 2.8 us (1 us ramp, five corners).
- **The DAC's output at code 64 moved 0.15 to 0.27 % from 1.62 to 1.98 V (dac bench; the
  row dac_drift bounds it at 0.1 %).** Cause, found by reading each device's gds/Id and
  the nodes' movement: the reference's P1 (a single L=4 device at the units' density)
  sat at the edge of saturation, so MC1's Vsg, which moves with its own drain (NA, fixed
  against VSS) as VDD rises, moved P1's current 0.04 %; the DAC's stacks had only 90 mV
  over their Vdsat; and the pair's drains at l=0.25 change the pair's current 2 % a mV.
  Fix: P1 and P2 at W/L 13.35, L=8 (260 mV or more into saturation), the stacks deeper
  (MLB w=0.42 l=4.5: 170 mV or more over the drain-side device's Vdsat), the NMOS
  cascodes at l=1. dac_drift 0.047 to 0.073 % over the five corners.
- **The whole-top operating points no longer converged (gmin and source stepping failed,
  the transient fallback took over) with MC1 as w=5 l=4 m=20.** Cause not pinned down:
  each change alone converged, the combination did not; Newton started from no level for
  the reference's own line. Fix: MC1 at l=2, and the benches steer VBPR (now a port of the
  core, which the analog top takes to the buffer's bias) with a nodeset as they do VBP and
  VBPC; every operating point then needs at most true gmin stepping, as before.
- **strobe_residue: 0.142 to 0.157 LSB at the 32-LSB step with the VDD settled.** Cause:
  the pin's own pole (100 kOhm x 5.1 pF, 0.51 us) over the 14 cycles (2.8 us) before the
  strobe: 32 e^-5.5 = 0.13 LSB, the architecture's budget at its edge, plus the chain's
  delay. Fix: the strobe in cycle 15, the decision at its end (the comparator decides
  within 70 ns; its latch holds to the edge): 15 cycles, 0.095 to 0.108 LSB.
- **strobe_residue under the 100 us ramp: 0.06 to 0.2 LSB more than with the supply
  settled (tt, ff_cold).** Cause: a rising supply makes every line that follows VDD lag by
  C x dVDD/dt / gm and injects the p+ drain junctions of PMOS devices in VDD's well into
  nodes held against VSS, so the trimmed current runs 0.04 to 0.1 % high while VDD rises
  (read off a transient against the static sweep at the same VDD; core alone at tt, 18
  mV/us: ITRIM +0.043 %). Taking the junctions out one by one: MC1's drain on NA 0.015 %,
  the DAC's cascode drains on ITRIM 0.017 %, MV1C's on VNC, the wide NMOS cascodes' drains
  under VBPR and VBP. Fix: MNC2B and MNC3B narrow (w=2 l=1), MC1 w=0.42 l=2, the DAC's
  cascodes, MV1C and MCB w=0.84 l=1, drawn with shared diffusions: ITRIM +0.014 % at tt.
- **strobe_residue at ff_hot, 100 us ramp, strobe 1: -0.18 LSB.** Cause: at code 64 the
  hot corners ask 1.55 V of REXT, and with VDD still at 1.76 V the REXT mirror's output
  pair is at the edge of its compliance: REXT follows VDD with a slope of 0.48 and lags it
  by 2 mV. Not a settling of the reference: see the strobe residue's entry in
  signoff/pending for what remains.
- **The buffer's bias moved to VBPR.** Its unit stacks (48 units, 8 pF) on the DAC's line
  would have set that line's speed; on the reference's line, as copies of the reference's
  device (w=3.36 l=8), they follow I0 as before.
