# Hand-written configuration for the datasheet table test, with one row of its own

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "drift_window"
figure = "drift.window_margin_mv"
min = 0
unit = "mV"
