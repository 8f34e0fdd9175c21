# the clock would fall after the resolution time
[condition.falling_edge_7tau]
clock_hz       = 100e6
data_hz        = 10e6
resolution_tau = 7
master_tau     = 7
direct         = true
