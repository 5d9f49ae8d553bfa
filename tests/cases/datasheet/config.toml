include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "hold_margin"
figure = "hold_margin.hold_snm"
min = 100
unit = "mV"
samples = 2
