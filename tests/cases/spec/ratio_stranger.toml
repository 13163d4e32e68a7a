[group.sinks]
ratio = {M4 = 2, M9 = 2}
