include = "tests/cases/crossings_limits.toml"

[[bench]]
name = "hold"
deck = "benches/hold.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "footer_switch"
deck = "benches/footer_switch.sp"

[[spec]]
name = "ugf_deep"
figure = "stability.ugf_deep_hz"
min = 1e3
max = 1e5
unit = "Hz"
stretch = true
