# limits for the hand analysis tests
kind = "analog"

[[spec]]
name = "cal_spread"
figure = "matched.spread_pct"
max = 0.25
unit = "%"

[[spec]]
name = "node_voltage"
figure = "matched.dv3_mv"
max = 10
unit = "mV"

[[spec]]
name = "droop"
figure = "droop.droop_pct"
max = "0.1"
unit = "%"
at = {temp = [125]}
