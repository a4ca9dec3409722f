# ==============================================================================
# config_no_library.toml  Configuration without leaf cells, for the tests
# ==============================================================================

include = "signoff/abeclamp33.limits.toml"

[[bench]]
name = "leakage"
deck = "benches/abeclamp33/leakage.sp"
