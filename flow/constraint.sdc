# constraint.sdc: opabias_sar, the SAR trim search, on sky130_fd_sc_hd (OpenROAD flow).
#
# One clock, clk, 5 MHz from the chip. Port budgets count from the mean clock arrival
# at the registers (signoff's at_mean_arrival: '-clock clk' before the tree, a
# -reference_pin after it); the flow reads this file again once the tree is built.
# Every port delay below is far inside the 200 ns cycle: the logic is slow by design,
# the delays say where the analog top's edges lie, not a fight for time.

set clk_period 200.0

current_design opabias_sar
create_clock -name clk -period $clk_period [get_ports clk]
# The chip's clock source: 0.2 ns of jitter against setup, 0.05 ns against hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets: the on-chip variation the kit's
# Liberty corners leave out.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers: the chip's clock and power-on reset come through buffers of the top level,
# cmp from the comparator's SR latch (a NAND pair no stronger than a buf_2).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n cmp}]

# Loads: every output drives one gate in the analog top (a DAC switch's inverter, the
# comparator's clock inverter, the buffer's HALF switch, a status pin) through up to
# 100 um of metal: 10 fF is the inverter's 2 fF and the wire's 8 fF with margin.
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp: the SR latch changes only while cmp_clk is high (cycle 14 of a bit) and holds
# through precharge, so it is stable for the whole of cycle 15 before the edge that
# samples it (the RTL's header). A single-cycle check with cmp arriving 100 ns after an
# edge (half a cycle: the latch resolves within tens of ns of the strobe) is harsher
# than that. It can change no earlier than the edge that raises cmp_clk: -min 0.
set_input_delay {*}$outside -max 100.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# rst_n: asynchronous, from the chip's power-on reset; the RTL tolerates its release at
# any clock phase (only the run flop sees a change at E1, and it has a whole cycle to
# resolve). A generous input delay, not a false path: 100 ns after an edge, so the
# recovery check still bounds the reset tree to half a cycle and the removal check to
# the edge before, both met with wide margin, and the net is buffered like any other.
set_input_delay {*}$outside -max 100.0 [get_ports rst_n]
set_input_delay {*}$outside -min 100.0 [get_ports rst_n]

# Outputs into the analog top: the code, HALF and cmp_clk must have settled within half
# a cycle (the DAC then settles 14 cycles before the strobe; the comparator evaluates
# for the whole cycle of cmp_clk); done and range are status levels, held alike.
set_output_delay {*}$outside -max 100.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
