# ==============================================================================
# Makefile   Netlists, simulations and checks of the KHN filter
# ==============================================================================

CELLS    := miller_ota qfg_resistor precharge_driver gate_bias cm_buffer bias_mirror
BENCHES  := function tune q psrr thd noise offset power stability qfg_swing precharge release_slow precharge_driver cm_zout q_mismatch guard_mismatch tracking swing rectify rectify_mains overload retune gate_hold model
CONFIGS  := $(wildcard signoff/*.toml)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETS := $(CELLS:%=build/lvs/%.spice)
DRAWN    := qfg_resistor miller_ota khn_core
GDS      := $(DRAWN:%=build/gds/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PROBED   := build/stability/khn_probed.spice

CROSSING_BENCHES := tune function stability qfg_swing cm_zout precharge
CROSSING_CORNERS := ff_hot_low,ss_cold_low_passives,ff_hot_high_passives

.PHONY: all netlist layout plots sim test check crossings rectify-limit clean
.DELETE_ON_ERROR:

all: netlist layout

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS) $(LVS_NETS) $(PROBED)

# xschem needs a .xschem folder in HOME, and parallel runs need undo in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LVS set: the same leaves with every lvs_ignore=open wire load left out
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o build/lvs $<
	@test -s $@ || { echo "xschem wrote no LVS netlist for $<"; exit 1; }

$(PROBED): netlist/khn_core.spice netlist/khn_filter.spice build/netlist/cm_buffer.spice build/netlist/gate_bias.spice scripts/probe_netlist.tcl
	@mkdir -p build/stability
	tclsh scripts/probe_netlist.tcl netlist/khn_core.spice netlist/khn_filter.spice build/netlist/cm_buffer.spice build/netlist/gate_bias.spice $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each drawn cell is a Magic script that writes build/gds/CELL.gds. The core
# reads the GDS of the cells that it places.

layout: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.magic.log 2>&1 \
	    || { tail -n 30 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $<"; tail -n 30 build/gds/$*.magic.log; exit 1; }

build/gds/khn_core.gds: build/gds/qfg_resistor.gds build/gds/miller_ota.gds

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
# The layout picture is committed in doc/ and names the GDS that made it.

PYTHON_EXE ?= python3

plots: doc/khn_core_layout.png

doc/khn_core_layout.png: build/gds/khn_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ "khn_core, build/gds/khn_core.gds from make layout"

# Simulated plots of the transistor-level filter (sweeps/plots.toml, core
# extracted). Each bench writes its table into its own run folder, and each
# plot's title names the run that made it.

.PHONY: plots-sim

PLOT_RUNS    := build/signoff/plots.sim
PLOT_INPUTS  := sweeps/plots.toml bench/fixture.spice bench/tune_f0.inc bench/tune_check.inc \
                netlist/khn_filter.spice netlist/khn_core.spice $(NETLISTS) $(LVS_NETS) $(GDS)
RESPONSE_RUN := $(PLOT_RUNS).plot_response/spec/plot_response/tt_27c
NOISE_RUN    := $(PLOT_RUNS).plot_noise/spec/plot_noise/tt_27c
TUNING_RUN   := $(PLOT_RUNS).plot_tuning/spec/plot_tuning

# gnuplot comes from Debian's gnuplot-nox, which a fresh machine lacks
GNUPLOT_CHECK := command -v gnuplot > /dev/null \
    || { echo "gnuplot not found, installing gnuplot-nox"; apt-get install -y gnuplot-nox > /dev/null 2>&1; } \
    || { echo "gnuplot is missing and gnuplot-nox could not be installed (apt-get needs root)"; exit 1; }

plots-sim: doc/response.png doc/noise.png doc/tuning.png

doc/response.png: bench/plot_response.sp scripts/response.gp $(PLOT_INPUTS)
	@$(GNUPLOT_CHECK)
	signoff sim sweeps/plots.toml plot_response --corner tt_27c -j 1
	gnuplot -e "data = '$(RESPONSE_RUN)/response.txt'; out = '$@'" \
	    -e "title = 'signoff sim sweeps/plots.toml plot_response, corner tt_27c, extracted core'" \
	    scripts/response.gp

doc/noise.png: bench/plot_noise.sp scripts/noise.gp $(PLOT_INPUTS)
	@$(GNUPLOT_CHECK)
	signoff sim sweeps/plots.toml plot_noise --corner tt_27c -j 1
	gnuplot -e "data = '$(NOISE_RUN)/noise.txt'; out = '$@'" \
	    -e "title = 'signoff sim sweeps/plots.toml plot_noise (ngspice .noise), corner tt_27c, extracted core'" \
	    scripts/noise.gp

# The three corners run separately, so their tables are joined by vtune
doc/tuning.png: bench/plot_tuning.sp scripts/tuning.gp $(PLOT_INPUTS)
	@$(GNUPLOT_CHECK)
	signoff sim sweeps/plots.toml plot_tuning --corner tt_0c,tt_27c,tt_70c -j 2
	cd $(TUNING_RUN) && paste tt_0c/tuning.txt tt_27c/tuning.txt tt_70c/tuning.txt | awk ' \
	    $$1 != $$3 || $$1 != $$5 { print "tuning tables disagree on vtune: " $$0; exit 1 } \
	    { printf "%-8s %-12s %-12s %s\n", $$1, (NR == 1 ? "f0_0c_hz" : $$2), (NR == 1 ? "f0_27c_hz" : $$4), (NR == 1 ? "f0_70c_hz" : $$6) }' \
	    > tuning.txt
	gnuplot -e "data = '$(TUNING_RUN)/tuning.txt'; out = '$@'" \
	    -e "title = 'signoff sim sweeps/plots.toml plot_tuning, corners tt_0c, tt_27c, tt_70c, extracted core'" \
	    scripts/tuning.gp

# Sweeps of the real-number model, each from a model bench run at typical
# process and 0, 27 or 70 C (sweeps/plots.toml). The tables stay in build/model.

.PHONY: model-sweeps

MODEL_RUN := $(PLOT_RUNS).model/spec/model
MODEL_INPUTS := model/characterise.tcl model/measure.tcl model/sweep.tcl model/khn_model.sv \
                model/khn_tb.sv $(PLOT_INPUTS)

model-sweeps: doc/model_tuning.png doc/model_thd.png

$(MODEL_RUN)/tt_27c/khn_params.svh: $(MODEL_INPUTS)
	signoff sim sweeps/plots.toml model --corner tt_0c,tt_27c,tt_70c -j 3

build/model/tuning.txt: $(MODEL_RUN)/tt_27c/khn_params.svh
	@mkdir -p build/model
	tclsh model/sweep.tcl tuning $(MODEL_RUN)/tt_0c $(MODEL_RUN)/tt_27c $(MODEL_RUN)/tt_70c > $@

build/model/thd_map.txt: $(MODEL_RUN)/tt_27c/khn_params.svh
	@mkdir -p build/model
	tclsh model/sweep.tcl thd $(MODEL_RUN)/tt_27c > $@

doc/model_tuning.png: build/model/tuning.txt scripts/model_tuning.gp
	@$(GNUPLOT_CHECK)
	gnuplot -e "data = '$<'; out = '$@'" \
	    -e "title = 'model/sweep.tcl tuning, model from signoff sim sweeps/plots.toml model, tt_0c, tt_27c, tt_70c'" \
	    scripts/model_tuning.gp

doc/model_thd.png: build/model/thd_map.txt scripts/model_thd.gp
	@$(GNUPLOT_CHECK)
	gnuplot -e "data = '$<'; out = '$@'" \
	    -e "title = 'model/sweep.tcl thd, model from signoff sim sweeps/plots.toml model, tt_27c'" \
	    scripts/model_thd.gp

# ------------------------------------------------------------------------------
# Main job: every bench at typical
# ------------------------------------------------------------------------------

# The table is printed whatever the outcome, and the status is signoff's, so
# a row missed at typical still fails the job.
sim: netlist layout
	@status=0; signoff sim signoff/khn.toml $(BENCHES) --corner tt || status=$$?; \
	    cat "$$(ls -td build/signoff/khn.sim.function+*/spec | head -n 1)/table.md"; \
	    exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	tclsh tests/run.tcl

check: netlist layout test
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Sweeps outside CI
# ------------------------------------------------------------------------------

crossings: netlist layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)

# Rectification at the swing limit, one corner a bench (sweeps/rectify_limit.toml)
RECTIFY_LIMIT_CORNERS := tt ss_cold ff_hot

rectify-limit: netlist layout
	for corner in $(RECTIFY_LIMIT_CORNERS); do \
	    signoff sim sweeps/rectify_limit.toml rectify_limit_$$corner --corner $$corner -j 1 || exit 1; \
	done

clean:
	rm -rf build
