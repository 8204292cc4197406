# LAPRA logic: builds and checks, for the top Makefile (include rtl/rtl.mk; paths are from the
# repository root).
#   rtl-cosim   lapra_logic behind lapra_cosim, compiled for ngspice's d_cosim (Icarus)
#   rtl-test    the Icarus test of lapra_logic (tests/rtl); fails only if it cannot run or the
#               reset case fails, and lists the other misses
#   rtl-synth   Yosys reads and synthesises lapra_logic; fails on any latch
IVERILOG  ?= iverilog
YOSYS     ?= yosys
PYTHON    ?= python3
RTL_BUILD ?= build/rtl
RTL_SRC   := rtl/lapra_logic.sv

.PHONY: rtl-cosim rtl-test rtl-synth

rtl-cosim: $(RTL_BUILD)/lapra_cosim.vvp

$(RTL_BUILD)/lapra_cosim.vvp: rtl/lapra_cosim.sv $(RTL_SRC)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s lapra_cosim -o $@ rtl/lapra_cosim.sv $(RTL_SRC)

rtl-test:
	$(PYTHON) tests/rtl/run_rtl_test.py --build $(RTL_BUILD)

rtl-synth:
	mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	  -p 'read_slang $(RTL_SRC); synth -top lapra_logic; select -assert-none t:$$_DLATCH* t:$$dlatch t:$$adlatch; tee -o $(RTL_BUILD)/synth_stat.txt stat'
