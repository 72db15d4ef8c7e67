* dac: the reference core (opabias_ref + opabias_dac) alone, ITRIM into 0.9 V (about where
* the sinks' master holds it). The code (bits made from one source) is swept over its 128
* values, one operating point a code, each read into a sentinel and checked (signoff runs
* ngspice in HSPICE compatibility, where a `dc` sweep also solves each point from scratch;
* Newton fails at most codes and gmin stepping finishes them: 60 to 80 s a corner on the
* extracted core); prints the end currents, the step (LSB), the worst DNL, the HALF step
* and the drift of code 64 from 1.62 to 1.98 V. An operating point that does not converge
* prints no figure and ends the run with an error.
.include ../blocks/opabias_core.sp
.include codebits.sp
Vdd vdd 0 {vdd}
Vit itrim 0 0.9
XC vdd 0 d0 d1 d2 d3 d4 d5 d6 half itrim vbp vbpc 0 vbpr opabias_core
Vcode code 0 0
Vhalf hin 0 0
XB vdd 0 code hin d0 d1 d2 d3 d4 d5 d6 half codebits
.control
* the state lives in the constants plot, made before the first analysis
let nofire = 1e30
let it = vector(128)
let k = 0
let iv = 0
let ih = 0
let ilo = 0
let ihi = 0
let lsb = 0
let dnl = 0
let i0c = 0
let i127 = 0
let lsbn = 0
let drift = 0
while k < 128
  alter vcode dc = $&k
  op
  let iv = nofire
  let iv = i(vit)*1e6
  if iv >= nofire
    echo dac: the operating point at code $&k did not converge
    quit 1
  end
  let it[k] = iv
  let k = k + 1
end
let lsb = (it[127]-it[0])/127
let dnl = vecmax(abs((it[1,127]-it[0,126])/lsb - 1))
let i0c = it[0]
let i127 = it[127]
let lsbn = lsb*1000
alter vhalf dc = 1
op
let ih = nofire
let ih = (i(vit)*1e6 - i127)/lsb
alter vhalf dc = 0
alter vcode dc = 64
alter vdd dc = 1.62
op
let ilo = nofire
let ilo = i(vit)
alter vdd dc = 1.98
op
let ihi = nofire
let ihi = i(vit)
if ih >= nofire | ilo >= nofire | ihi >= nofire
  echo dac: an operating point for HALF or the drift did not converge
  quit 1
end
let drift = (ihi/ilo - 1)*100
echo "idac0_ua = $&i0c"
echo "idac127_ua = $&i127"
echo "lsb_na = $&lsbn"
echo "dnl_lsb = $&dnl"
echo "half_lsb = $&ih"
echo "drift64_pct = $&drift"
.endc
