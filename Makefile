# gainstep build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic model test check clean

# Run the whole chain at the typical corner and print gain and phase per code
all: logic extracted
	signoff sim signoff/gainstep.toml chain --corner tt --samples 0
	@grep '^code' build/signoff/gainstep.sim.chain/spec/chain/tt/post.log

logic:
	$(MAKE) -C logic

# Compile the Verilog-A model for ngspice
model: build/models/gainstep.osdi

build/models/gainstep.osdi: models/gainstep.va
	mkdir -p build/models
	openvaf models/gainstep.va -o $@

test: model
	tclsh tests/all.tcl

# Sign off every configuration
check: logic model extracted test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Run every bench once at the corner crossings, outside CI, and write doc/crossings.md
.PHONY: crossings
CROSSINGS_JOBS ?= 4
crossings: logic extracted
	tclsh benches/crossings.tcl -jobs $(CROSSINGS_JOBS)

# Take the gain register from RTL to a routed GDS and print its violations and slacks
.PHONY: flow
flow:
	tclsh flow/run.tcl

# Run one receive line of time-gain compensation on the model with its tt parameters
# and write doc/tgc.md and doc/tgc.png, outside CI
.PHONY: tgc
tgc: model
	command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq gnuplot-nox)
	signoff sim signoff/gainstep.toml model --corner tt --samples 0 --out build/tgc/model
	tclsh benches/tgc.tcl build/tgc/model/spec/model/tt/gainstep_model.spice build/tgc

# Draw the datasheet's plots and write its tables from the last signoff run of gainstep.toml,
# with the layout picture from the GDS of that run
.PHONY: plots
plots:
	command -v gnuplot >/dev/null || (apt-get update -qq && apt-get install -y -qq gnuplot-nox)
	tclsh doc/plots.tcl
	$(MAKE) picture

# Draw every drawn block into build/layout/BLOCK.gds
.PHONY: layout extracted picture
DRAWN := stage1 stage2 ladder buffer
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	test -s build/layout/$*.gds

# Extract each drawn block, then merge its fingers for the chain benches
extracted: $(addprefix extracted-,$(DRAWN))

extracted-%: layout-%
	signoff extract signoff/$*.toml $*
	tclsh layout/merge.tcl build/extracted/$*.spice build/extracted/$*_merged.spice

# Redraw the layout pictures in doc/ from the GDS in build/layout, which the last
# sign-off run simulated, so that `make plots` keeps that run's inputs
picture:
	for block in $(DRAWN); do \
		klayout -zz -rd gds=build/layout/$$block.gds -rd png=doc/$${block}_layout.png -rd scale=4 -r layout/render.py || exit 1; \
	done

clean:
	$(MAKE) -C logic clean
	rm -rf build
