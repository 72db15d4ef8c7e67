* opabias_analog: the analog top of opabias. The reference core (beta multiplier and
* trim DAC), the trim comparator on the REXT pin, the unity-gain bias buffer and the
* column sinks with the replica and the REXT mirror.
*
* Ports: VDD VSS REXT VREF CMP_CLK D0 D1 D2 D3 D4 D5 D6 HALF CMP_OUT COL0..COL7
*   REXT     pin to the external 100 kOhm (the replica's mirrored current flows out of it)
*   VREF     1.0 V reference; reaches the comparator's INN through its own RC (D3)
*   CMP_CLK  comparator strobe from the SAR (high evaluates)
*   D0..D6   trim code from the SAR (D6 the MSB); HALF the half-LSB unit, on with DONE
*   CMP_OUT  1 when REXT > VREF (the SAR keeps a bit when CMP_OUT is 0)
*   COL0..7  column sink drains
* Inner nets a bench may probe: ITRIM (DAC output into the sinks' master), VBNM (master
* diode), VBN and VCN (the lines at their near end), VBP and VBPC (reference mirror).
*
* opabias_core (drawn) is included for a plain ngspice run; under signoff it and the other
* leaf blocks come from the configuration's cell list (schematic or extraction).
.include opabias_core.sp

.subckt opabias_analog VDD VSS REXT VREF CMP_CLK D0 D1 D2 D3 D4 D5 D6 HALF CMP_OUT
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
XCORE VDD VSS D0 D1 D2 D3 D4 D5 D6 HALF ITRIM VBP VBPC VSS VBPR opabias_core
XCMP  VDD VSS REXT VREF CMP_CLK CMP_OUT opabias_cmp
* unity gain: INP on the master diode, INN and OUT on the VBN line
XBUF  VDD VSS VBNM VBN VBN VBPR opabias_buf
XSNK  VDD VSS ITRIM VBNM VBN VCN COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 REXT opabias_sinks
.ends opabias_analog
