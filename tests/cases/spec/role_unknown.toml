[group.pair]
role = "input"
