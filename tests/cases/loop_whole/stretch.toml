[[corner]]
name = "tt"

[[spec]]
name = "lock"
figure = "loop.locked"
min = 1

[[spec]]
name = "phase_goal"
figure = "loop.phase_error_ps"
max = 0.5
stretch = true

[[spec]]
name = "jitter_goal"
figure = "loop.jitter_ps"
stretch = true

[[spec]]
name = "low_supply_power"
figure = "loop.power_mw"
max = 0.1
at = { vdd = 0.6 }

[[spec]]
name = "line_span"
figure = "line.span_ps"
min = 1000
