# ----------------------------------------------------------------------------
# Makefile : netlists, typical run and tests of the channel
# ----------------------------------------------------------------------------

XSCHEMRC  ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
GENERATED  := bias_rx trim_dac
CONFIG     := signoff/tia.toml

.PHONY: all netlists schematics layout logic typical test signoff crossings plots \
        schematic-results track-results datasheet clean

all: netlists schematics layout logic model

# ============================================================================
# Netlists
# ============================================================================

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# ============================================================================
# Generated schematics, typed out again for the rebuilt check
# ============================================================================

TYPED_OUT  := $(patsubst %,build/schematics/%.sch,$(GENERATED))

schematics: $(TYPED_OUT)

# One run of the script writes both
$(TYPED_OUT) &: cells/leaves.tcl
	tclsh cells/leaves.tcl build/schematics

# ============================================================================
# Layout, drawn by Magic in batch
# ============================================================================

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES  := bias_rx tia_ota fb_net
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/gds/tia_channel.gds build/gds/tia_core.gds $(LEAVES:%=build/gds/%.gds) build/gds/trim_dac.gds

# A leaf on its own, while drawing it
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	echo 'source layout/$*.tcl; quit -noprompt' | $(MAGIC) > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# The core and the channel draw their leaves again in a session of their
# own, and write only their own GDS
build/gds/tia_core.gds: layout/tia_core.tcl layout/common.tcl $(LEAVES:%=layout/%.tcl)
	@mkdir -p build/gds build/layout
	@rm -f $@
	echo 'source layout/tia_core.tcl; quit -noprompt' | $(MAGIC) > build/layout/tia_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/tia_core.log; exit 1; }

build/gds/tia_channel.gds: layout/tia_channel.tcl layout/tia_core.tcl layout/trim_dac.tcl \
                           layout/common.tcl $(LEAVES:%=layout/%.tcl)
	@mkdir -p build/gds build/layout
	@rm -f $@
	echo 'source layout/tia_channel.tcl; quit -noprompt' | $(MAGIC) > build/layout/tia_channel.log 2>&1
	@test -s $@ || { tail -20 build/layout/tia_channel.log; exit 1; }

# ============================================================================
# Range control, mapped on sky130hd cells for the transistor runs
# ============================================================================

logic: build/logic/range_ctrl.v build/logic/range_ctrl_cells.spice build/logic/range_ctrl.spice

build/logic/range_ctrl.v: rtl/range_ctrl.sv rtl/synth.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c rtl/synth.tcl
	@test -s $@

# ============================================================================
# Range control benches and flow
# ============================================================================

.PHONY: logic-bench flow

# Icarus runs of the RTL and of the netlist above, as signoff runs them
logic-bench: build/logic/range_ctrl.v
	tclsh benches/logic.tcl

# Stock OpenROAD flow into build/flow, then its slack and violations
flow:
	tclsh flow/run.tcl

# ============================================================================
# Range change
# ============================================================================

.PHONY: range-plot

# Every cell of the synthesised range_ctrl extracted from the kit's Magic
# views, with its junctions and wiring, into one library. The extraction
# keeps its logs in build/logic/extract, because by default it empties
# build/signoff/tia, the folder of the sign-off run.
build/logic/range_ctrl_cells.spice: build/logic/range_ctrl.v measure/gates.tcl measure/netlist.tcl
	@rm -rf build/logic/cells
	cells=$$(tclsh measure/gates.tcl cells $<) && \
	    signoff extract $(CONFIG) $$cells --out build/logic/extract --to build/logic/cells
	tclsh measure/gates.tcl library $< build/logic/cells $@

# The synthesised range_ctrl on those cells
build/logic/range_ctrl.spice: build/logic/range_ctrl.v build/logic/range_ctrl_cells.spice \
                              measure/gates.tcl measure/netlist.tcl
	tclsh measure/gates.tcl $< $@ build/logic/range_ctrl_cells.spice

# Range change plot at tt, committed
range-plot: all
	tclsh datasheet/range_plot.tcl

# ============================================================================
# Model
# ============================================================================

.PHONY: model

model: build/model/tia_channel.osdi

build/model/tia_channel.osdi: model/tia_channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Records on the model, outside CI, with parameters fitted at tt
MODEL_FIT := build/model/fit/spec/model/tt/command.log

.PHONY: model-fit linearity model-noise

model-fit: all
	signoff sim $(CONFIG) model --corner tt --out build/model/fit
	@test -s $(MODEL_FIT)

linearity: model-fit
	tclsh model/records.tcl linearity $(MODEL_FIT)

model-noise: model-fit
	tclsh model/records.tcl noise $(MODEL_FIT) build/model/noise.dat
	@mkdir -p doc/plots
	gnuplot datasheet/noise_model.gp

# ============================================================================
# Runs
# ============================================================================

# Every channel bench at tt, one line of figures each
TYPICAL := dc ac step loop noise supply bias startup trim

typical: all
	@for bench in $(TYPICAL); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical_$$bench.log 2>&1; \
	    grep "^$$bench tt:" build/typical_$$bench.log || { tail -5 build/typical_$$bench.log; exit 1; }; \
	done

test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/core.toml
	signoff run signoff/channel.toml
	signoff run $(CONFIG)

# Block and channel benches at the corner crossings, outside CI
crossings: all
	tclsh measure/crossings.tcl

# The dc bench on the channel extracted with wire resistance, outside CI.
# Magic's resistance extraction of the channel takes about 7 minutes.
.PHONY: rc-dc
rc-dc: all
	signoff sim measure/rc.toml dc --corner tt --out build/rc

# Typical curves and the channel layout, committed
plots: all
	tclsh datasheet/plots.tcl
	$(PYTHON_EXE) layout/plot.py build/gds/tia_channel.gds doc/plots/tia_channel_layout.png 400

# ============================================================================
# Datasheet
# ============================================================================

# Schematic column: every bench with a row, the drawn cells as schematics
SCHEMATIC_BENCHES := dc ac step loop noise supply bias startup trim ota dac switch psrr

schematic-results: all
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic -j 4 --out build/schematic

# Track time of a sampled load, a bench with no row, so not in a sign-off run
track-results: all
	signoff sim $(CONFIG) track -j 5 --out build/track

# Generated tables and offset plot, from the last whole sign-off runs
datasheet:
	tclsh datasheet/datasheet.tcl build/signoff/tia build/schematic build/signoff/core build/track

clean:
	rm -rf build
