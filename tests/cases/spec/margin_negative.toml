[margins]
rout = -0.01
