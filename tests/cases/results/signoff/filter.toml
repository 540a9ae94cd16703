# Case for the results table: benches and cells, the core's gm cell drawn
include = "signoff/filter.limits.toml"

[library]
cells = ["gm", "cap", "bias", "pad"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "gm"
layout = "build/gds/gm.gds"
parasitics = "c"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "cmstep"
deck = "benches/cmstep.sp"

[[bench]]
name = "psrr"
deck = "benches/ac.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"
