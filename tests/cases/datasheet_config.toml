# Configuration of a small made-up macro for the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[library]
cells     = ["blk_core", "blk_kick", "blk_mirror"]
schematic = "ip/{cell}.sp"

[[cell]]
name       = "blk_core"
layout     = "build/layout/blk_core.gds"
parasitics = "c"

[[cell]]
name       = "blk_mirror"
layout     = "build/layout/blk_mirror.gds"
parasitics = "c"

[[spec]]
name  = "trip"
figure = "bench.trip"
min   = 0.80
max   = 0.92
unit  = "of final"
about = "trip share"
