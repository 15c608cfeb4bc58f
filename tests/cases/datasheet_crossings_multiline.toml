# Datasheet test configuration with a list of corners over several lines

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"
cap = "bcs"

[[corner]]
name = "sf_bcs"
process = "sf"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"

[[corner]]
name = "tt_0c"
process = "tt"
vdd = 1.20
temp = 0

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"

[[spec]]
name = "pm_passives"
figure = "stability.pm_deep_deg"
min = 45
corners = ["sf_bcs"]
reason = "the other passives"
unit = "deg"
about = "deep-mode phase margin against the other passives"

[[spec]]
name = "pm_banks"
figure = "stability.pm_deep_deg"
min = 45
corners = [
    "tt",
    "ff",
]
reason = "four banks"
unit = "deg"
about = "deep-mode phase margin, four banks"

[[spec]]
name = "bias_cold"
figure = "leakage.bias_na"
max = 20
corners = ["tt_0c"] # cold end
reason = "the cold end"
unit = "nA"
about = "regulator bias at tt, 0 C"
