[[spec]]
name = "threshold"
figure = "threshold.vth_fall_mv"
min = 1600
max = 1640
unit = "mV"
about = "Falling threshold before trim, trim code 4"

[[spec]]
name = "threshold_sigma"
figure = "threshold.vth_fall_mv"
max = 8
samples = 30
statistic = "sigma"
unit = "mV"
about = "Falling threshold sigma before trim, schematic mismatch at typical"

[[spec]]
name = "delay"
figure = "delay.delay_ns"
max = 100
unit = "ns"
about = "Delay, 1 ns step"

[[spec]]
name = "delay_stretch"
figure = "delay.delay_ns"
max = 60
unit = "ns"
stretch = true
about = "Delay, same step, stretch goal"

[[spec]]
name = "droop_typical"
figure = "droop.missed_events"
max = 0
corners = ["tt"]
about = "Droop record at typical: wrong or late rst_n events"

[[spec]]
name = "droop"
figure = "droop.missed_events"
max = 0
about = "Droop record: wrong or late rst_n events"
