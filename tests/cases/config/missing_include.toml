include = "nowhere.toml"
