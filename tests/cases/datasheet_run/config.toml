include = "tests/cases/datasheet_run/limits.toml"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "start"
deck = "benches/bias.sp"

[[bench]]
name = "sequencer"
command = "python3 scripts/sequencer_bench.py"
no_corners = "logic"

[[spec]]
name = "loop_sign"
figure = "loop.loop_gain_100hz"
min = -150
max = -50
corners = ["tt", "ss_cold"]
about = "loop gain at 100 Hz"

[[spec]]
name = "start"
figure = "start.start_us"
max = 2
unit = "us"
about = "start-up time"
