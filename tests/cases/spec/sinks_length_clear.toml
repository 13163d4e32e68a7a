[sky130.sinks]
length = [1.01, 7.99]
