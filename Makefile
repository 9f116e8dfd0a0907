# mamringtherm -- delay-line temperature-sensor macro on SKY130.
#   make conv    the main job: one conversion of the whole macro at typical (tt, 1.8 V, 27 C), and its code
#                read as a temperature
#   make test    what CI runs: the measurement's and the control's short tests, then `signoff run` on
#                every configuration in signoff/ (only SIGNOFF PASS is signed off)
#   make plot    doc/conv_tt.png from a fresh conversion at typical
#   make bench B=NAME [C=tt]   one bench at one corner while designing
#   make layout  the drawn ring, restorers and latches (build/layout/*.gds); make layout-plot draws them
#   make crossings   the benches at the crossings of the ranges, once, outside CI
#   make fit     model/fit.txt, the one-point correction's typical fit, from the cal bench at tt
#   make datasheet [RUN=build/signoff/mamringtherm] [CROSSINGS=build/signoff/mrt_cal_crossings]
#                doc/datasheet.md and its curves from a signoff run and the cal run at the crossings

SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/mamringtherm.toml
CTRL_RTL := rtl/mrt_clkgate.sv rtl/mrt_sync2.sv rtl/mrt_coarse.sv rtl/mrt_tapdec.sv \
            rtl/mrt_ctrl.sv rtl/mrt_ctrl_cosim.sv
VVP     := build/mrt_ctrl.vvp
C       ?= tt

.PHONY: all conv test test-steps test-ctrl signoff bench plot clean layout crossings layout-plot fit fresh-fit datasheet

LEAVES  := mrt_ring mrt_restore mrt_latch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: $(VVP)

# the conversion control, compiled for ngspice's d_cosim (simulation="ivlng" in bench/mrt_ctrl_io.spice)
$(VVP): $(CTRL_RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -s mrt_ctrl_cosim -o $@ $(CTRL_RTL)

# one conversion at typical (tt, 1.8 V, 27 C); its code is then read as a temperature with the typical
# instance's D(50) from model/fit.txt
CONV_OUT ?= build/signoff/mamringtherm.sim.conv

conv: $(VVP) layout
	signoff sim $(CONFIG) conv --corner tt --samples 0 --at temp=27 --at vdd=1.8 --out $(CONV_OUT)
	$(PYTHON) model/code2temp.py --runs $(CONV_OUT)

bench: $(VVP) layout
	signoff sim $(CONFIG) $(B) --corner $(C)

# the drawn core: one short Magic script a leaf, GDS under build/layout/ (never committed)
layout: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $@ was not written (build/layout/$*.log)"; exit 1; }

# doc/core_layout.png from the built GDS (KLayout's Python module, $$PYTHON_EXE on this machine)
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout doc/core_layout.png

# the crossings of the specification's ranges, once, outside CI: tc at every device corner with each resistor
# and capacitor corner; bias, pd, tc and one conversion at each crossing (at its own supply and temperature)
XCONF    := crossings/crossings.toml
XOUT     := build/crossings
RESCORNS := tt,tt_rl,tt_rh,ss_rl,ss_rn,ss_rh,ff_rl,ff_rn,ff_rh,sf_rl,sf_rn,sf_rh,fs_rl,fs_rn,fs_rh
CROSSES  := ss_cold_hv:0:1.98 ff_hot_lv:100:1.62 \
            ss_rl_0c_lv:0:1.62 ss_rl_0c_hv:0:1.98 ss_rl_100c_lv:100:1.62 ss_rl_100c_hv:100:1.98 \
            ff_rh_0c_lv:0:1.62 ff_rh_0c_hv:0:1.98 ff_rh_100c_lv:100:1.62 ff_rh_100c_hv:100:1.98
comma    := ,
space    := $(subst ,, )
XNAMES   := $(subst $(space),$(comma),$(strip $(foreach c,$(CROSSES),$(word 1,$(subst :, ,$(c))))))

crossings: $(VVP) layout
	@mkdir -p $(XOUT)
	signoff sim $(XCONF) tc --corner $(RESCORNS),$(XNAMES) --samples 0 -j 8 --out $(XOUT)/tc > $(XOUT)/tc.log 2>&1
	signoff sim $(XCONF) bias pd --corner $(XNAMES) --samples 0 -j 8 --out $(XOUT)/blocks > $(XOUT)/blocks.log 2>&1
	echo $(CROSSES) | tr ' ' '\n' | xargs -P 8 -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	  signoff sim $(XCONF) conv --corner $$1 --at temp=$$2 --at vdd=$$3 --samples 0 --out $(XOUT)/conv_$$1 \
	  > $(XOUT)/conv_$$1.log 2>&1'
	$(PYTHON) crossings/table.py $(XOUT)/*.log > $(XOUT)/table.md
	cat $(XOUT)/table.md

# the correction's fit: the cal bench at tt fits the model's codes there and writes the fit in its folder
# (model/bench.py). make fit commits it; signoff's rebuilt check compares a fresh one, made just before the
# macro's run, with the committed one.
FIT_RUN := build/fit
FIT_OUT := $(FIT_RUN)/spec/cal/tt_vdd_1.8/fit.txt

fresh-fit: $(VVP) layout
	@rm -rf $(FIT_RUN)
	@signoff sim $(CONFIG) cal --corner tt --samples 0 --out $(FIT_RUN) > $(FIT_RUN).log 2>&1 || true
	@test -s $(FIT_OUT) || { cat $(FIT_RUN).log; echo "fit: $(FIT_OUT) was not written"; exit 1; }

fit: fresh-fit
	cp $(FIT_OUT) model/fit.txt

# the datasheet from a whole signoff run (its spec/table.md, values.csv and run folders) and from the cal
# bench's run at the crossings (CROSSINGS= leaves that run out, and the datasheet says so)
RUN ?= build/signoff/mamringtherm
CROSSINGS ?= build/signoff/mrt_cal_crossings

datasheet: build/venv/bin/python
	build/venv/bin/python doc/datasheet.py $(RUN) $(if $(CROSSINGS),--crossings $(CROSSINGS))

test: test-steps test-ctrl signoff

test-steps:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the control's short self-checking Icarus test (the full logic bench around the model comes later)
test-ctrl:
	sh tests/ctrl/run.sh

# The macro's configuration takes most of the time and runs on every core, after a fresh fit for its
# rebuilt check. The smaller ones run beside it, one after another on two cores, to fill the cores that
# the fit and its longest benches leave idle.
# Each log is printed whole once both are done, and any verdict other than exit 0 fails the target.
SMALL   := $(filter-out $(CONFIG) %.limits.toml,$(CONFIGS))
LOGS    := build/signoff-logs

signoff: $(VVP) layout
	@rm -rf $(LOGS) && mkdir -p $(LOGS)
	@( $(MAKE) -s fresh-fit > $(LOGS)/main.log 2>&1 && signoff run $(CONFIG) >> $(LOGS)/main.log 2>&1; \
	   echo $$? > $(LOGS)/main.rc ) & \
	( for c in $(SMALL); do n=$$(basename $$c .toml); \
	    signoff run $$c -j 2 > $(LOGS)/$$n.log 2>&1; echo $$? > $(LOGS)/$$n.rc; done ) & \
	wait; status=0; \
	for c in $(CONFIG) $(SMALL); do n=$$(basename $$c .toml); [ $$c = $(CONFIG) ] && n=main; \
	  echo "== signoff run $$c"; cat $(LOGS)/$$n.log; \
	  rc=$$(cat $(LOGS)/$$n.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$c ended with $$rc"; status=1; }; done; \
	echo "== bench costs (core-minutes of every bench run, bench/costs.py)"; \
	$(PYTHON) bench/costs.py $(foreach c,$(CONFIG) $(SMALL),build/signoff/$(basename $(notdir $(c)))) || status=1; \
	exit $$status

# the plot needs matplotlib, in a virtual environment of its own under build/
build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib

plot: $(VVP) layout build/venv/bin/python
	signoff sim $(CONFIG) conv --corner tt --samples 0 --at temp=27
	build/venv/bin/python bench/plot_conv.py $$(dirname $$(ls build/signoff/mamringtherm.sim.conv/spec/conv/tt*/seq.txt | head -1)) doc/conv_tt.png

clean:
	rm -rf build spec
