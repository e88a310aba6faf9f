# ==============================================================================
# demo.toml
# Test configuration of the datasheet generator
# ==============================================================================

include = "signoff/demo.limits.toml"

[library]
cells     = ["tally_core", "tally_mux"]
schematic = "cells/{cell}.spice"

[[cell]]
name   = "tally_core"
layout = "build/layout/tally_core.gds"

[[bench]]
name    = "trim"
command = "python3 -m tally.tester"
cell    = ["tally_core", "tally_mux"]

[[bench]]
name    = "linearity"
command = "python3 -m tally.sweep"
cell    = ["tally_core", "tally_mux"]

[[bench]]
name    = "model"
command = "python3 -m tally.model"
cell    = ["tally_core", "tally_mux"]

[[bench]]
name       = "logic"
command    = "python3 -m tally.logic"
no_corners = "zero-delay logic"

[[bench]]
name = "trimrange"
deck = "benches/trimrange.sp"

[[bench]]
name = "levels"
deck = "benches/levels.sp"

[[spec]]
name   = "photodiode_bias"
about  = "Photodiode bias at 200 nA"
figure = "levels.v_pd_mv"
min    = 50.0
unit   = "mV"

[[spec]]
name   = "model_trim"
about  = "Charge per count at the model's own trim code"
figure = "model.trim_error_pct"
min    = -1.0
max    = 1.0
unit   = "%"
