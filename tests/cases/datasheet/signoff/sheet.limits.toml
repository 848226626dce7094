[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "fmax"
figure = "osc.fmax_mhz"
min = 1000
unit = "MHz"
about = "top of the range"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -5
max = 5
unit = "mV"
about = "amplifier offset"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
max = 3.75
unit = "MHz"
about = "loop bandwidth"

[[spec]]
name = "duty"
figure = "amp.duty_pct"
min = 45
max = 55
samples = 3
unit = "%"
about = "duty cycle | mismatch"

[[spec]]
name = "bandwidth_stretch"
figure = "model.bw_mhz"
max = 3.2
stretch = true
unit = "MHz"
about = "loop bandwidth, stretch"

[[spec]]
name = "start"
figure = "model.start_us"
stretch = true
unit = "us"
about = "cold start"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "digital"
unit = "checks"
about = "logic bench failures"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
corners = ["tt"]
reason = "digital"
unit = "ns"
about = "setup slack"
