[margins]
yield = 0.111
