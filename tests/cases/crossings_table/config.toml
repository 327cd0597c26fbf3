include = "tests/cases/crossings_table/limits.toml"

[[spec]]
name = "stack_headroom"
figure = "delay.headroom_mv"
unit = "mV"
stretch = true
about = "Stack headroom (reported)"
