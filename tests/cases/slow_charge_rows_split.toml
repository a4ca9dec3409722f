[[spec]]
name   = "slow_charge_peak"
figure = "slow_charge.rail_peak_v"
max    = 4.5
at     = {cdomain = [1e-9, 1e-8], rate = [1e6, 1e8]}

[[spec]]
name   = "slow_charge_peak_10"
figure = "slow_charge.rail_peak_v"
max    = 4.0
at     = {cdomain = 1e-8, rate = 1e7}
