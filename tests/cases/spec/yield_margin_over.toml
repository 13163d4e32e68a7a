[margins]
yield = 0.112
