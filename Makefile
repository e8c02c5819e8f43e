CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test pytest signoff tone sweep rtl

# unit tests of the measurement code, then the sign-off of every configuration
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl
	@test -f signoff/pending && cat signoff/pending || true
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# main job: the tone bench at one corner (gain, spur, SFDR)
tone:
	signoff sim signoff/rxfe.toml tone --corner $(CORNER)

# switch on-resistance against level at ss_cold, with its plot
sweep:
	signoff sim signoff/rxfe.toml switch_sweep --corner ss_cold
	python3 scripts/plot_sweep.py build/signoff/rxfe.sim.switch_sweep/spec/switch_sweep/ss_cold/switch_sweep.dat doc/switch_sweep.png

# ctrl's RTL for the co-simulated chain benches
rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv benches/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/ctrl.sv benches/ctrl_cosim.sv
