# gainstep build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic test check clean

# Run the whole chain at the typical corner and print gain and phase per code
all: logic
	signoff sim signoff/gainstep.toml chain --corner tt
	@grep '^code' build/signoff/gainstep.sim.chain/spec/chain/tt/post.log

logic:
	$(MAKE) -C logic

test:
	tclsh tests/all.tcl

# Sign off every configuration
check: logic test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	$(MAKE) -C logic clean
	rm -rf build
