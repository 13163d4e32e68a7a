objective = "power"
