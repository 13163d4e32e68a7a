include = "limits.toml"
kind = "analog"
