include = "signoff/gainstep.limits.toml"

[[bench]]
name = "chain"
deck = "benches/chain.sp"
