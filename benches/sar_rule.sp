* sar_rule: the SAR's search (rtl/opabias_sar.sv) on whole-top operating points, for a
* deck's .control section (.include it there). MSB first from 64, a bit kept when REXT is
* below VREF's 1.0 V, HALF off: an ideal comparator, seven trials. The code source is
* vcode; the deck makes nofire, bad, scode = 0, w = 64, trial and vr before its first
* analysis (design notes, Benches). Leaves the code in scode; bad = 1 if an operating
* point did not converge.
while w >= 1
  let trial = scode + w
  alter vcode dc = $&trial
  op
  let vr = nofire
  let vr = v(rext)
  if vr >= nofire
    echo sar_rule: the operating point at code $&trial did not converge
    let bad = 1
  end
  if vr < 1.0
    let scode = trial
  end
  destroy all
  let w = w / 2
end
