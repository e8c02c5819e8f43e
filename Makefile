CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test pytest signoff tone sweep track rtl flow ctrl_netlist layout gds layout_png crossings cpu model seeds40 passband model-long datasheet

# unit tests of the measurement code, then the sign-off of every configuration
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl layout
	@test -f signoff/pending && cat signoff/pending || true
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# main job: the tone bench at one corner, nominal (gain, spur, SFDR, fs/2 line)
tone: rtl layout
	signoff sim signoff/rxfe.toml tone --corner $(CORNER) --samples 0 --out build/tone_$(CORNER)

# switch on-resistance against level at ss_cold, with its plot
sweep: layout
	signoff sim signoff/rxfe.toml switch_sweep --corner ss_cold
	python3 scripts/plot_sweep.py build/signoff/rxfe.sim.switch_sweep/spec/switch_sweep/ss_cold/switch_sweep.dat doc/switch_sweep.png

# track response of dsh's input path at ss_cold from held samples, with its plot
track: layout
	signoff sim signoff/rxfe.toml track --corner ss_cold -j 1 --out build/sim_track
	python3 scripts/plot_track.py build/sim_track/spec/track/ss_cold/track_response.dat doc/track_bandwidth.png \
		"ss_cold, extracted dsh, signoff sim track"

# ctrl's RTL for the co-simulated chain benches
rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv benches/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/ctrl.sv benches/ctrl_cosim.sv

# ctrl through the stock OpenROAD flow in build/flow, and cells/ctrl.sp typed out from its routed netlist
flow:
	flow/run.sh

ctrl_netlist: flow
	python3 scripts/ctrl_netlist.py

# dsh layout from its script: GDS, the project's rule figures, the extraction with its fingers
# merged (the netlist that the benches simulate), its device counts and plate capacitances
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

gds:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dsh.tcl > magic.log 2>&1
	test -s build/layout/dsh.gds

layout: gds
	python3 scripts/layout_rules.py build/layout/dsh.gds dsh
	signoff extract signoff/dsh.toml -D merged= dsh
	python3 layout/merge_fingers.py build/extracted/dsh.spice build/extracted/dsh_merged.spice
	python3 scripts/layout_rules.py --plates build/extracted/dsh.spice cells/dsh.sp

# picture of the drawn dsh for the documents
layout_png: gds
	$(PYTHON_EXE) -c 'import klayout.lay as lay; v = lay.LayoutView(); v.load_layout("build/layout/dsh.gds", 0); v.load_layer_props("$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"); v.max_hier(); v.zoom_fit(); v.save_image("doc/dsh_layout.png", 900, 900)'

# block benches at the crossings of the ranges, outside CI (doc/crossings.md)
CROSSINGS := ff_low_hot,ff_high_cold,ss_high_cold,ss_passive_fast,ff_passive_slow

crossings: rtl layout
	signoff sim benches/records.toml clkgen ctrlclk bias ota refresh settle tone --corner $(CROSSINGS) --samples 0 --out build/crossings
	signoff sim signoff/dsh.toml dsh_offset --corner ff_hot --at vdd=1.08 --out build/crossings_dsh_ff_low
	signoff sim signoff/dsh.toml dsh_offset --corner ff_hot --at temp=-40 --out build/crossings_dsh_ff_cold
	signoff sim signoff/dsh.toml dsh_offset --corner ss_cold --at vdd=1.32 --out build/crossings_dsh_ss_high

# CPU time and Newton iterations a clock, transistor ctrl against the co-simulated one (doc/cpu.md)
cpu: rtl layout
	signoff sim benches/records.toml cpu --corner tt --out build/cpu

# the model bench at one corner: block parameters, model against transistors (doc/model.md)
model: rtl layout
	signoff sim signoff/rxfe.toml model --corner $(CORNER) --out build/model_$(CORNER)

# 40 seeds of the tone and psr benches at tt and ss_cold, outside CI (doc/seeds40.md)
seeds40: rtl layout
	signoff sim signoff/rxfe.toml tone psr --corner tt --samples 40 --out build/seeds40_tt
	signoff sim signoff/rxfe.toml tone psr --corner ss_cold --samples 40 --out build/seeds40_ss_cold
	python3 scripts/seeds40.py build/seeds40_tt/spec build/seeds40_ss_cold/spec doc/seeds40.csv build/seeds40_table.md

# transistor points of the passband at tt: the tone bench at other coherent bins
comma := ,
PASSBAND := 78125,234375,1015625,2031250,3984375

# The function rows judge 1.015625 MHz only, so sim reports them missed at the other bins and
# its status is not read; the plot script fails on a run without its gain, and the count of
# runs is checked.
passband: rtl layout
	-signoff sim signoff/rxfe.toml tone --corner tt --samples 0 --at fin=$(PASSBAND) --out build/passband
	test $$(ls -d build/passband/spec/tone/tt_fin_* | wc -l) -eq $(words $(subst $(comma), ,$(PASSBAND)))
	python3 scripts/plot_datasheet.py points build/passband/spec/tone doc/passband_points.csv "make passband"

# long records on the model: a 4096-sample spectrum with the 40 seeds' mismatch, and the passband
MODEL_RUN ?= build/model_tt/spec/model/tt

model-long: rtl
	python3 scripts/model_long.py $(MODEL_RUN)/model_agreement.params doc/seeds40.csv \
	  "make model-long: tt parameters of the model bench ($(MODEL_RUN)), mismatch of make seeds40" \
	  doc/model_spectrum.png doc/model_passband.png doc/passband_points.csv

# block benches at tt for the datasheet's power by block and step response, and its plots
datasheet: rtl layout
	signoff sim signoff/rxfe.toml bias clkgen power step --corner tt --samples 0 --out build/datasheet_tt
	python3 scripts/plot_datasheet.py step build/datasheet_tt/spec/step/tt doc/step_response.png "make datasheet"
	python3 scripts/plot_datasheet.py spectrum build/passband/spec/tone/tt_fin_1015625.0 doc/tone_spectrum.png "make passband"
	python3 scripts/plot_datasheet.py seeds doc/seeds40.csv doc/seeds40.png "make seeds40"
