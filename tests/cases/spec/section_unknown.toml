[nokit.pair]
model = "pfet_01v8_lvt"
