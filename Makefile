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
	klayout -zz -rd gds=build/layout/stage1.gds -rd png=doc/stage1_layout.png -rd width=600 -r layout/render.py

# Draw stage 1 into build/layout/stage1.gds
.PHONY: layout picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -f build/layout/stage1.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/stage1.tcl </dev/null
	test -s build/layout/stage1.gds

# Extract stage 1, then merge its fingers for the chain benches
.PHONY: extracted
extracted: layout
	signoff extract signoff/stage1.toml stage1
	tclsh layout/merge.tcl build/extracted/stage1.spice build/extracted/stage1_merged.spice

# Redraw the layout picture in doc/
picture: layout
	klayout -zz -rd gds=build/layout/stage1.gds -rd png=doc/stage1_layout.png -rd width=600 -r layout/render.py

clean:
	$(MAKE) -C logic clean
	rm -rf build
