include = "tests/cases/crossings_limits.toml"

[[bench]]
name = "ac31"
deck benches/ac31.sp
