[condition.clock_100MHz]
clock_hz   = 100e6
data_hz    = 10e6
resolution = "period"
duty       = 0.5
master_tau = 3
direct     = false
