objective = "area"
