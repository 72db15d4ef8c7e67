opabias sizing bench: the buffer on its line and the reference's VBPR, at one corner
* One circuit for every figure of the sizing script, loaded once per corner; new sizes
* arrive by alterparam and reset, and measure.sp runs the analyses. As in the ac and kick
* benches: an opabias_ref instance at the corner drives the buffer's bias from its own line
* VBPR (the untrimmed I0), the master gets the trimmed current (an ideal 10 uA), REXT
* 100 kOhm.
* - op and ac: columns at 1.0 V (Vstep's DC value); the loop is closed at DC through Vi in
*   the feedback wire; Vi and Ii inject for Middlebrook's double injection.
* - tran: every column drain steps 0.5 -> 1.5 V at 0.1 us and back at 0.4 us, 1 ns edges
*   (the kick bench's steps, with 0.3 us windows in place of 1 us); the tran's own
*   operating point takes Vstep at t = 0, 0.5 V.
* - a second tran, the supply ramp of the sinks bench's ramp_offset_uv: measure.sp alters
*   Vrmp (0 V until then) to hold VDD 0.1 V low for 1 us and ramp it back at 20 mV/us.
* The script fills @RUN@ (this corner's run folder: the header and the buffer with its
* sizes as parameters) and @ROOT@ (the project).
.include @RUN@/corner.sp
.include @RUN@/opabias_buf.sp
.include @ROOT@/blocks/opabias_ref.sp
.include @ROOT@/blocks/opabias_sinks.sp

Vdd vdd0 0 {vdd}
Vrmp vdd vdd0 dc 0 pwl(0 0 1u 0)
Xref vdd 0 0 vbp vbpc vbpr opabias_ref
Itrim vdd itrim 10u
Vib vdd vddb 0
Xbuf vddb 0 vbnm inn vbn vbpr opabias_buf
Xs vdd 0 itrim vbnm vbn vcn col col col col col col col col rext opabias_sinks
Vstep col 0 dc 1.0 pwl(0 0.5 0.1u 0.5 0.101u 1.5 0.4u 1.5 0.401u 0.5 0.7u 0.5)
Rext rext 0 100k
Vi vbn inn dc 0 ac 1
Ii 0 inn dc 0 ac 0
.options noinit
.end
