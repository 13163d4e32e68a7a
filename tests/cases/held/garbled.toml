# hand-written: not TOML
[window
MR = [5e5, 2e7]
