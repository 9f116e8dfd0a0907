# mamringtherm -- delay-line temperature-sensor macro on SKY130.
#   make conv    the main job: one conversion of the whole macro at typical (tt, 1.8 V, 27 C)
#   make test    what CI runs: the measurement's and the control's short tests, then `signoff run` on
#                every configuration in signoff/ (only SIGNOFF PASS is signed off)
#   make plot    docs/conv_tt.png from a fresh conversion at typical
#   make bench B=NAME [C=tt]   one bench at one corner while designing

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/mamringtherm.toml
CTRL_RTL := rtl/mrt_clkgate.sv rtl/mrt_sync2.sv rtl/mrt_coarse.sv rtl/mrt_tapdec.sv \
            rtl/mrt_ctrl.sv rtl/mrt_ctrl_cosim.sv
VVP     := build/mrt_ctrl.vvp
C       ?= tt

.PHONY: all conv test test-steps test-ctrl signoff bench plot clean

all: $(VVP)

# the conversion control, compiled for ngspice's d_cosim (simulation="ivlng" in bench/mrt_ctrl_io.spice)
$(VVP): $(CTRL_RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -s mrt_ctrl_cosim -o $@ $(CTRL_RTL)

conv: $(VVP)
	signoff sim $(CONFIG) conv --corner tt --samples 0 --at temp=27

bench: $(VVP)
	signoff sim $(CONFIG) $(B) --corner $(C)

test: test-steps test-ctrl signoff

test-steps:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the control's short self-checking Icarus test (the full logic bench around the model comes later)
test-ctrl:
	sh tests/ctrl/run.sh

signoff: $(VVP)
	@set -e; for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c; done

# the plot needs matplotlib, in a virtual environment of its own under build/
build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

plot: $(VVP) build/venv/bin/python
	signoff sim $(CONFIG) conv --corner tt --samples 0 --at temp=27
	build/venv/bin/python bench/plot_conv.py $$(dirname $$(ls build/signoff/mamringtherm.sim.conv/spec/conv/tt*/seq.txt | head -1)) docs/conv_tt.png

clean:
	rm -rf build spec
