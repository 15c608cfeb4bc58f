# Rows for the crossing log tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[spec]]
name = "hold_margin"
figure = "hold.margin_mv"
min = 60
samples = 30
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "pm_deep"
figure = "stability.pm_deep_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_light"
figure = "stability.pm_light_deg"
min = 45 # same bound in light mode
unit = "deg"

[[spec]]
name = "footer_ron"
figure = "footer_switch.ron_ohm"
max = 60
unit = "ohm"

[[spec]]
name = "footer_off"
figure = "footer_switch.off_na"
max = 10
unit = "nA"
