include = "signoff/sheet.limits.toml"

[library]
cells = ["osc", "amp"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "osc"
layout = "build/osc.mag"

[[bench]]
name = "osc"
command = "python3 -m osc_bench"
cell = ["osc", "amp"]

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "model"
command = "python3 -m model_bench"
cell = ["osc", "amp"]

[[bench]]
name = "logic"
command = "python3 -m logic_bench"
no_corners = "digital"

[[spec]]
name = "count"
figure = "osc.count"
min = 20
max = 20
unit = "cycles"
about = "held count"
