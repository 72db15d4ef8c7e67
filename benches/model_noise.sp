model_noise: the comparator's input-referred noise for one decision, from a .noise run
* Run by benches/model.py (the model bench), which fills in $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST and writes model_noise_blocks.spice.
* opabias_cmp alone as in use: INP through the pin (100 kOhm with 5 pF) from Vin at 1.0 V,
* VREF an ideal 1.0 V (its own 100 kOhm and 5 pF are inside the block), CLK low: the
* switches are on and the held gates GP and GN track the inputs. When CLK rises the
* switches open and the pair decides on GP - GN as it stands, so the noise a decision sees
* is the variance of v(GP, GN) while tracking: the noise of the pin's resistor, the
* reference filter's res_high_po and the switches, shaped by the pin's, the filter's and
* the holds' capacitance, integrated over all frequencies (1 Hz to 10 GHz). The gain from
* INP to GP - GN is 1 at low frequency, so that output noise is the input-referred one.
* Not included: the pair's own noise while it integrates after the holds open (its
* devices are 36 um2 each; that part is left out of the figure, not estimated).
* Figures: cmp_noise_mv (rms; ngspice's integrated noise is in V), and each of the reference
* filter's four res_high_po bodies' share, printed for model.py, which checks that each
* makes noise (the tool notes' trap: poly resistors that make none).
* The sparse solver, not KLU: KLU breaks .noise on this machine.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_noise_blocks.spice

.option sparse
Vdd vdd 0 {vdd}
Vref vref 0 1.0
Vin vin 0 DC 1.0 AC 1
Rpin vin inp 100k
Cpin inp 0 5p
Vclk clk 0 0
Xdut vdd 0 inp vref clk out opabias_cmp
.nodeset v(out)=0

.control
set num_threads=1
let nofire = 1e30
let vn = nofire
let vgp = nofire
let g1k = 0
op
let vgp = v(xdut.gp)
if vgp >= nofire
  echo model_noise: the operating point did not converge
  quit 1
end
if abs(vgp - 1.0) > 1e-3
  echo model_noise: GP sits at $&vgp V, not on INP: the switches are not tracking
  quit 1
end
noise v(xdut.gp, xdut.gn) vin dec 20 1 10g 1
* the gain from INP to GP - GN at 1 kHz (point 60 of 20 a decade from 1 Hz) must be 1
setplot noise1
let g1k = onoise_spectrum[60] / inoise_spectrum[60]
if abs(g1k - 1) > 0.01
  echo model_noise: the gain from INP to GP - GN at 1 kHz is $&g1k, not 1
  quit 1
end
* noise2 holds the integrals, in V rms: the total and each device's share
setplot noise2
let vn = onoise_total
let cmp_noise_mv = vn * 1000
if cmp_noise_mv <= 0 | cmp_noise_mv > 10
  echo model_noise: $&cmp_noise_mv mV is no comparator's noise
  quit 1
end
echo cmp_noise_mv = $&cmp_noise_mv
* the reference filter's four res_high_po bodies (model.py checks that each makes noise)
print onoise_total_r.xdut.xr1.rbody onoise_total_r.xdut.xr2.rbody
print onoise_total_r.xdut.xr3.rbody onoise_total_r.xdut.xr4.rbody
quit 0
.endc
.end
