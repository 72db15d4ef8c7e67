opabias ac bench: loop gain of the unity-gain buffer with the line load
* The buffer drives the sinks' VBN line (2 pF in 8 RC segments and 9 sink gates), columns at
* 1.0 V, REXT 100 kOhm, as in use. Its bias comes from an opabias_ref instance at the run's
* corner (the reference's own line VBPR, as in the analog top, carries the untrimmed I0:
* about 0.7x at ss_cold, 1.35x at ss_hot and ff_hot); the master gets the trimmed current,
* an ideal 10 uA. The DAC is left out: its gates are on the reference's other line, VBP.
* Loop gain by Middlebrook's double injection, so the break loads neither side: Vi sits in
* the feedback wire between OUT (driver side, with the line) and INN (load side, the input
* gate), DC 0 V, so the loop is closed at DC. Run 1 injects a voltage (Vi), run 2 a current
* (Ii into INN):
*   Tv = -v(out)/v(inn),  Ti = -i(Vi)/(i(Vi) + Ii),  T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Figures: ugf_mhz (|T| = 1), pm_deg = 180 + phase(T) there, gm_db = -|T| in dB where the
* phase of T reaches -180 deg (printed only if it does below 10 GHz), dc_gain_db (|T| at
* 10 Hz), ibuf_ua (the buffer's supply current at the operating point).
* A measure that pm_deg or ugf_mhz rests on that fails ends the run with exit code 1.
.include ../blocks/opabias_ref.sp
.include ../blocks/opabias_buf.sp
.include ../blocks/opabias_sinks.sp

Vdd vdd 0 {vdd}
Xref vdd 0 0 vbp vbpc vbpr opabias_ref
Itrim vdd itrim 10u
Vib vdd vddb 0
Xbuf vddb 0 vbnm inn vbn vbpr opabias_buf
Xs vdd 0 itrim vbnm vbn vcn col col col col col col col col rext opabias_sinks
Vc col 0 1.0
Rext rext 0 100k
Vi vbn inn dc 0 ac 1
Ii 0 inn dc 0 ac 0

.control
set num_threads=1
op
let ibuf_ua = i(vib)*1e6
* the reference has started (a dead reference leaves the buffer with no bias)
if ibuf_ua < 20
  echo "ERROR: buffer current $&ibuf_ua uA: the reference did not start"
  quit 1
end
echo "ibuf_ua = $&ibuf_ua"
* run 1: voltage injection
ac dec 50 10 10G
let tv = -v(vbn)/v(inn)
* run 2: current injection
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 50 10 10G
let iv = i(vi)
let ti = -iv/(iv + 1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
* the loop gain for the datasheet's plot (docs/plots.py), into the run folder
set wr_singlescale wr_vecnames
wrdata ac_loop.txt tdb tph
let nofire = 1e30
let ugf = nofire
let phu = nofire
let a0 = nofire
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac a0 find tdb at=10
if ugf >= nofire
  echo "ERROR: |T| never falls through 0 dB; no figures"
  quit 1
end
if phu >= nofire
  echo "ERROR: phase at the unity-gain frequency not found; no figures"
  quit 1
end
if a0 >= nofire
  echo "ERROR: low-frequency gain not found; no figures"
  quit 1
end
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
echo "dc_gain_db = $&a0"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
let g180 = nofire
meas ac g180 find tdb when tph=-180 fall=1
if g180 >= nofire
  echo "phase of T stays above -180 deg up to 10 GHz: no gain margin printed"
else
  let gm_db = -g180
  echo "gm_db = $&gm_db"
end
.endc
.end
