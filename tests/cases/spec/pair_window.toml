# hand-written: a resistance window on a signal group
[sky130.pair]
resistance = [5e5, 2e7]
