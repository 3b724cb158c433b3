include = "signoff/gainstep.limits.toml"

[[cell]]
name = "ladder"
schematic = "cells/ladder.spice"

[[cell]]
name = "stage1"
schematic = "cells/stage1.spice"
layout = "build/layout/stage1.gds"
extracted = "build/extracted/stage1_merged.spice"

[[bench]]
name = "chain"
deck = "benches/chain.sp"
