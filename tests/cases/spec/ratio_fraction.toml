[group.sinks]
ratio = {M4 = 1.5, M7 = 2}
