[margins]
startup = 0.3
settle = 0.3
