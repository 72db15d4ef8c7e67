opabias ac bench: loop gain of the unity-gain buffer with the line load
* The buffer drives the sinks' VBN line (2 pF in 8 RC segments and 9 sink gates) with
* ITRIM = 10.5 uA, columns at 1.0 V and REXT 100 kOhm, as in use. The loop is broken at
* the INN side: LB (1 GH) closes it at DC, CB (1 F) injects the test signal, so above
* about 1 Hz INN sees only the source and T = -v(vbn)/v(inn).
* Figures: ugf_mhz (|T| = 1), pm_deg = 180 + phase(T) there, gm_db = -|T| in dB where the
* phase of T reaches -180 deg.
.include ../blocks/opabias_buf.sp
.include ../blocks/opabias_sinks.sp
.include ../benches/vbp_emul.sp

Vdd vdd 0 {vdd}
Xvbp vdd 0 vbp vbp_emul
Itrim vdd itrim 10.5u
Xbuf vdd 0 vbnm inn vbn vbp opabias_buf
Xs vdd 0 itrim vbnm vbn vcn col col col col col col col col rext opabias_sinks
Vc col 0 1.0
Rext rext 0 100k
LB vbn inn 1G
CB inn vt 1
Vt vt 0 dc 0 ac 1

.control
save vbn inn
ac dec 50 10 10G
let t = -v(vbn)/v(inn)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac f180 when tph=-180 fall=1
meas ac g180 find tdb when tph=-180 fall=1
meas ac a0 find tdb at=10
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
let gm_db = -g180
echo "dc_gain_db = $&a0"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
