include = "tests/cases/crossings/limits.toml"
[[bench]
name = "vco"
