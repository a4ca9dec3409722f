# ==============================================================================
# kit_tables_missing_bench.toml  Kit comparison table without its TLP bench
# ==============================================================================

[abeclamp33]
kit_cell  = "sky130_fd_io__top_hvclamp"
kit_label = "kit hvclamp"

[[abeclamp33.bench]]
name = "kit_leakage"
deck = "benches/abeclamp33/kit_leakage.sp"

[[abeclamp33.bench]]
name = "kit_poweron"
deck = "benches/abeclamp33/kit_poweron.sp"

[[abeclamp33.bench]]
name = "kit_glitch"
deck = "benches/abeclamp33/kit_glitch.sp"

[[abeclamp33.spec]]
name    = "kit_rail_1a"
figure  = "kit_tlp_1a.rail_v"
max     = 7.0
stretch = true

[abeclamp]
kit_label = "kit lvclamp"
bench     = []
spec      = []
