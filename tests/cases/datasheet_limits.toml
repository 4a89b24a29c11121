# Limits of a small made-up macro for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "bench.gain"
min = 9
max = 45
unit = "uA"
about = "output at every corner"

[[spec]]
name = "leak"
figure = "bench.leak_na"
max = 10
unit = "nA"
about = "output while off"

[[spec]]
name = "share"
figure = "bench.share"
min = 0.5
unit = "of final"
about = "share at ready"

[[spec]]
name = "agreement"
figure = "model.err_pct"
max = 3
unit = "%"
about = "model against the transistors"
