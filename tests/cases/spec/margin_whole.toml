[margins]
gain = 1.0
