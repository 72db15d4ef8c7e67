# rtl.mk: the SAR trim logic (included by the top Makefile; also runs alone as
# `make -f rtl/rtl.mk TARGET` from the project's root).
#
#   sar-lib     Verilator library of the d_cosim wrapper, for the whole-circuit benches:
#               build/sar/opabias_sar_cosim.so (ngspice's vlnggen, about 10 s)
#   sar-smoke   plain ngspice run of benches/sar_smoke.sp against that library
#   rtl-bench   RTL bench of the search (Icarus Verilog): prints failures = N, then
#               "P passed, F failed"; exits 0 when it ran to its end
#   rtl-lint    Verilator lint (-Wall) and a Yosys synthesis check of opabias_sar
#   rtl-reset   reset bench (Icarus): from an unknown state with RST_N low, prints
#               reset_unknown = N (output bits X or Z) and reset_wrong = N; the flow
#               bench runs it again on the routed netlist (flow/flow.mk)
#
# Tools, all on the project's machine: ngspice 45 with vlnggen, Verilator 5, g++,
# Icarus Verilog 13 (-g2012), Yosys, GNU coreutils (timeout). Nothing to install.

SAR_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SAR_RTL     := $(SAR_ROOT)/rtl/opabias_sar.sv
SAR_WRAP    := $(SAR_ROOT)/rtl/opabias_sar_cosim.v
SAR_BUILD   := $(SAR_ROOT)/build/sar
SAR_LIB     := $(SAR_BUILD)/opabias_sar_cosim.so
# Under signoff each run has its own folder ($SIGNOFF_DIR): runs of the bench at once
# (a fault reruns it at every corner) must not share one compiled bench.
RTL_BUILD   := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/rtl,$(SAR_ROOT)/build/rtl)
RTL_TB      := $(SAR_ROOT)/tests/rtl/tb_opabias_sar.sv
RTL_TB_RST  := $(SAR_ROOT)/tests/rtl/tb_opabias_sar_reset.sv
RTL_TIMEOUT ?= 120

.PHONY: sar-lib sar-smoke rtl-bench rtl-lint rtl-reset

sar-lib: $(SAR_LIB)

# vlnggen names the library after the first .v file and works in the current folder;
# it exits 0 even when Verilator or g++ fail, so the library's presence is the test.
# Verilator compiles with its own -Os; no -march flag is given (gcc 12 miscompiles
# under -march=native on some hosts).
$(SAR_LIB): $(SAR_RTL) $(SAR_WRAP) $(SAR_ROOT)/rtl/rtl.mk
	@mkdir -p $(SAR_BUILD)
	@rm -rf $(SAR_LIB) $(SAR_BUILD)/opabias_sar_cosim_obj_dir
	cd $(SAR_BUILD) && ngspice vlnggen -- --top-module opabias_sar_cosim \
	    $(SAR_WRAP) $(SAR_RTL) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(SAR_LIB) || { cat $(SAR_BUILD)/vlnggen.log; \
	    echo "sar-lib: vlnggen made no library"; exit 1; }

# Plain ngspice, outside signoff: $ROOT and {vdd} are filled in as signoff would.
sar-smoke: $(SAR_LIB)
	@mkdir -p $(SAR_BUILD)/smoke
	sed 's|$$ROOT|$(SAR_ROOT)|g' $(SAR_ROOT)/benches/sar_dcosim.sp > $(SAR_BUILD)/smoke/sar_dcosim.sp
	sed 's|^Vdd vdd 0 {vdd}|.param vdd=1.8\nVdd vdd 0 {vdd}|' $(SAR_ROOT)/benches/sar_smoke.sp \
	    > $(SAR_BUILD)/smoke/sar_smoke.sp
	cd $(SAR_BUILD)/smoke && ngspice -b sar_smoke.sp > sar_smoke.log 2>&1 \
	    || { cat sar_smoke.log; exit 1; }
	@grep -E '^(code|code_reset|code_wait|done_us|half|range) = ' $(SAR_BUILD)/smoke/sar_smoke.log

# An Icarus bench of the SAR: $(call icarus_bench,TARGET,TOP,BENCH FILE,LOG). It prints
# its figures and exits 0 when it ran to its end; a build error, a crash, a time-out or a
# missing closing line ("P passed, F failed") is an exit 1.
define icarus_bench
	@mkdir -p $(RTL_BUILD)
	@iverilog -g2012 -Wall -I$(SAR_ROOT)/tests/rtl -o $(RTL_BUILD)/$(2).vvp -s $(2) \
	    $(SAR_RTL) $(3) > $(RTL_BUILD)/iverilog_$(4).log 2>&1 \
	    || { cat $(RTL_BUILD)/iverilog_$(4).log; echo "$(1): build failed"; exit 1; }
	@timeout $(RTL_TIMEOUT) vvp -n $(RTL_BUILD)/$(2).vvp > $(RTL_BUILD)/$(4).log 2>&1; \
	    rc=$$?; grep -v '^VCD\|\$$finish called' $(RTL_BUILD)/$(4).log; \
	    if [ $$rc -ne 0 ]; then echo "$(1): simulation exited $$rc"; exit 1; fi; \
	    grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/$(4).log \
	    || { echo "$(1): no closing line"; exit 1; }
endef

rtl-bench:
	$(call icarus_bench,rtl-bench,tb_opabias_sar,$(RTL_TB),rtl_bench)

rtl-reset:
	$(call icarus_bench,rtl-reset,tb_opabias_sar_reset,$(RTL_TB_RST),rtl_reset)

rtl-lint:
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall $(SAR_RTL)
	verilator --lint-only -Wall --top-module opabias_sar_cosim $(SAR_WRAP) $(SAR_RTL)
	cd $(SAR_ROOT) && TMPDIR=/tmp yosys -p 'read_verilog -sv $(SAR_RTL); synth -top opabias_sar; check -assert; stat' \
	    > $(RTL_BUILD)/yosys.log 2>&1 || { cat $(RTL_BUILD)/yosys.log; exit 1; }
	@grep -E '^ +[0-9]+ +cells$$|Number of cells' $(RTL_BUILD)/yosys.log | tail -1
