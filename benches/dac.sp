* dac: the reference core (opabias_ref + opabias_dac) alone, ITRIM into 0.9 V (about where
* the sinks' master holds it). A DC sweep of the code (bits made from one swept source)
* gives the 128 currents; prints the end currents, the step (LSB), the worst DNL, the HALF
* step and the drift of code 64 from 1.62 to 1.98 V.
.include ../blocks/opabias_core.sp
.include codebits.sp
Vdd vdd 0 {vdd}
Vit itrim 0 0.9
XC vdd 0 d0 d1 d2 d3 d4 d5 d6 half itrim vbp vbpc opabias_core
Vcode code 0 0
Vhalf hin 0 0
XB vdd 0 code hin d0 d1 d2 d3 d4 d5 d6 half codebits
.control
dc vcode 0 127 1
let it = i(vit)*1e6
let lsb = (it[127]-it[0])/127
let stp = (it[1,127]-it[0,126])/lsb - 1
let dnl = vecmax(abs(stp))
let i0c = it[0]
let i127 = it[127]
let lsbn = lsb*1000
echo "idac0_ua = $&i0c"
echo "idac127_ua = $&i127"
echo "lsb_na = $&lsbn"
echo "dnl_lsb = $&dnl"
set lsbv = "$&lsb"
set i127v = "$&i127"
alter vcode dc = 127
alter vhalf dc = 1
op
let ih = (i(vit)*1e6 - $i127v)/$lsbv
echo "half_lsb = $&ih"
alter vhalf dc = 0
alter vcode dc = 64
dc vdd 1.62 1.98 0.36
let i64 = i(vit)
let drift = (i64[1]/i64[0] - 1)*100
echo "drift64_pct = $&drift"
.endc
