include = "tests/cases/crossings_nowhere.toml"
