# Hand-written limits for the datasheet table test: two corners and one row of each kind

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[spec]]
name = "vco_low"
figure = "vco.fmin_ghz"
max = 4.68
unit = "GHz"

[[spec]]
name = "loop_bw"
figure = "model.bw_mhz"
min = 1.4
max = 2.8
unit = "MHz"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.2
unit = "ps"
stretch = true

[[spec]]
name = "quad_error"
figure = "quad.spacing_error_deg"
max = 3
unit = "deg"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 36
unit = "mW"
corners = ["tt"]

[[spec]]
name = "logic_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
