# the study netlist of ihp-sg13g2 under the kit's locked corners and rows, for the tests that hold lofvf's own
# decks on ihp-sg13g2 to signoff sim
include = "signoff/fvf_sg13g2.limits.toml"

[library]
cells = ["fvf_follower"]
layout = ""
schematic = "runs/topology_sg13g2.spice"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[bench]]
name = "slew"
deck = "benches/slew.sp"
# settling error is small when the circuit is healthy, and is printed in mV as it stands
as_printed = ["settle_mv"]

[[bench]]
name = "startup"
deck = "benches/startup.sp"
# a healthy start-up error can fall under 1 mV, and is printed in mV as it stands
as_printed = ["startup_mv"]

[[bench]]
name = "op"
deck = "runs/topology_sg13g2_op.sp"

[[spec]]
name = "settle"
figure = "slew.settle_mv"
max = 5
unit = "mV"
about = "largest distance of the output from its held level over the last microsecond after each edge"

[[spec]]
name = "startup"
figure = "startup.startup_mv"
max = 25
unit = "mV"
about = "output minus input at mid-input after a 10 us supply ramp from zero, every node starting at zero"

[[spec]]
name = "startup_iq"
figure = "startup.startup_iq_ua"
max = 80
unit = "uA"
about = "supply current, ibias included, 30 us after a 10 us supply ramp from zero, held to the iq row's limit"
