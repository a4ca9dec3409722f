# ==============================================================================
# limits_variant.toml  Rows and corners typed for the variant tests
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.30
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.00
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.60
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "rail_1a"
figure = "tlp_1a.rail_v"
max    = 7.0

[[spec]]
name    = "rail_2a"
figure  = "tlp_2a.rail_v"
max     = 7.8
stretch = true

[[spec]]
name    = "holding_voltage"
figure  = "tlp_hold.holding_v"
min     = 3.85
corners = ["ff_hot"]

[[spec]]
name    = "leakage_typical"
figure  = "leakage.supply_na"
max     = 200
corners = ["tt"]

[[spec]]
name    = "leakage_hot"
figure  = "leakage.supply_na"
max     = 5000
corners = ["ff_hot"]

[[spec]]
name    = "leakage_both"
figure  = "leakage.supply_na"
max     = 5000
corners = ["tt", "ff_hot"]

[[spec]]
name    = "twice"
figure  = "leakage.supply_na"
max     = 1

[[spec]]
name    = "twice"
figure  = "leakage.supply_na"
max     = 2
