[margins]
nothere = 0.1
