# not TOML
[[corner]
name = "tt"
