# Hand-written configuration for the datasheet table test, with one row of its own

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "drift_window"
figure = "drift.window_margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "cold_lock"
figure = "cold.lock_us"
max = 40
unit = "us"
corners = ["slow"]
at = {temp = -40}
