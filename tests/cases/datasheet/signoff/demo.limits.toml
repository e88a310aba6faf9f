# ==============================================================================
# demo.limits.toml
# Limits of the datasheet generator's test configuration
# ==============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.75
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.85
temp    = 70
res     = "low"
cap     = "low"

[[spec]]
name    = "q_trimmed"
about   = "Charge per count at 100 nA after trim"
figure  = "trim.q_fc"
min     = 79.2
max     = 80.8
unit    = "fC"
corners = ["typical"]

[[spec]]
name   = "q_held"
about  = "Charge per count held over temperature"
figure = "trim.q_fc"
min    = 76.0
max    = 84.0
unit   = "fC"
at     = { temp = [0, 70] }

[[spec]]
name    = "trim_low"
about   = "Trim range below the untrimmed charge per count"
figure  = "trimrange.low_spare_pct"
min     = 5.0
unit    = "%"
corners = ["typical", "slow"]
samples = 3

[[spec]]
name   = "nonlinearity"
about  = "Nonlinearity from 2 to 200 nA, of reading"
figure = "linearity.nl_pct"
max    = 2.0
unit   = "%"

[[spec]]
name    = "noise"
about   = "Noise as a share of shot noise"
figure  = "levels.ratio"
max     = 0.5
stretch = true

[[spec]]
name   = "model_agreement"
about  = "Model against transistors"
figure = "model.error_pct"
min    = -2.0
max    = 2.0
unit   = "%"

[[spec]]
name    = "logic_bench"
about   = "Self-checking counter bench"
figure  = "logic.failures"
max     = 0
corners = ["typical"]

[[spec]]
name    = "flow_setup"
about   = "Worst setup slack"
figure  = "flow.setup_slack_ns"
min     = 0.0
unit    = "ns"
corners = ["typical"]
