[[spec]]
name = "cal_residual"
figure = "cal.residual_mv"
max = 15
unit = "mV"
about = "Residual"
corners = ["typ", "slow", "fast"]
samples = 2

[[spec]]
name = "cal_lock_time"
figure = "cal.lock_us"
max = 10
unit = "us"
about = "Lock time"

[[spec]]
name = "wake_time"
figure = "wake.settle_us"
max = 2
unit = "us"
about = "Wake"

[[spec]]
name = "wake_relock"
figure = "wake.relock_us"
max = 2
unit = "us"
about = "Relock"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 37
max = 43
unit = "dB"
about = "Gain"

[[spec]]
name = "supply_calibrating"
figure = "cal.idd_ua"
max = 260
unit = "uA"
about = "Current"
corners = ["typ"]

[[spec]]
name = "supply_asleep"
figure = "sleep.idd_ua"
max = 3
unit = "uA"
about = "Asleep"

[[spec]]
name = "flow_idd_cal"
figure = "flow.idd_cal_ua"
max = 260
unit = "uA"
about = "Logic calibrating"
corners = ["typ"]

[[spec]]
name = "ripple_spread"
figure = "ripple.spread_mv"
max = 2
unit = "mV"
about = "Ripple"
stretch = true
samples = 2
