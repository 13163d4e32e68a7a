[group.reference]
devices = ["M8", "M5C"]
