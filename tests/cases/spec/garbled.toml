objective = "iq"
[group.pair
role = "signal"
