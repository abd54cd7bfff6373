include = "tests/cases/crossings/absent.toml"
name = "crossings"
