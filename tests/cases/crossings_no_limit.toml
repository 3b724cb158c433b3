include = "tests/cases/crossings_config.toml"

[[spec]]
name = "gain31"
figure = "ac31.gain31_ac_db"
unit = "dB"
