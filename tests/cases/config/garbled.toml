include = "limits.toml"
[[corner]
name = "tt"
