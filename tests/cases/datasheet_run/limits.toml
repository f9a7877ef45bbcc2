kind = "models"

[[spec]]
name = "residual"
figure = "wakeup.residual_uv"
max = 1000
unit = "uV"
about = "residual offset"

[[spec]]
name = "margin"
figure = "loop.loop_pm_deg"
min = 55
unit = "deg"
samples = 3
corners = ["tt"]
about = "phase margin"

[[spec]]
name = "failures"
figure = "sequencer.failures"
max = 0
corners = ["tt"]
about = "bench failures"

[[spec]]
name = "model_wake"
figure = "model.wake_error_pct"
max = 10
unit = "%"
about = "model wake error"

[[spec]]
name = "imd3"
figure = "model.imd3_improvement_db"
min = 30
unit = "dB"
stretch = true
about = "IMD3 improvement"
