# loop
include = "tests/cases/crossings/loop.toml"
