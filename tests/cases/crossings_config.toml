include = "tests/cases/crossings_limits.toml"

# Cells of the crossings tests
[[cell]]
name = "stage1"
schematic = "tests/cases/crossings_cell.spice"
layout = "build/nowhere/stage1.gds"

# Benches of the crossings tests
[[bench]]
name = "chain"
deck = "benches/chain.sp"

[[bench]]
name = "ac31"
deck = "benches/ac31.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"
post = "tclsh benches/post/hd3.tcl"

[[bench]]
name = "noise31"
deck = "benches/noise31.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
cell = [
    "bias",   # the start-up branch
    "ladder",
]

[[spec]]
name = "hd3_common_mode"
figure = "hd3.hd3_dbc"
max = -45
unit = "dBc"
at = {vcm = [1.0, 1.2]}
stretch = true

[[spec]]
name = "function"
figure = "chain.steps_ok"
min = 31
unit = "steps"

[[spec]]
name = "steps_mismatch"
figure = "chain.steps_ok"
min = 31
unit = "steps"
samples = 10
corners = ["tt"]

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 30
statistic = "sigma"
stretch = true
