include = "tests/cases/crossings_included.toml"
[[corner]
name = "x"
