# Project rows of the datasheet tests, on top of the locked rows
include = "limits.toml"

[[spec]]
name = "ugf_load"
figure = "loop.ugf_mhz"
min = 2.5
unit = "MHz"
about = "Loop-gain unity frequency, 160 and 240 pF load"

[[spec]]
name = "wide_metal_space"
figure = "rules.wide_space_violations"
max = 0
about = "Spaces beside wide lines below the rule"
