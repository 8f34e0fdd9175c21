[condition.direct_5tau]
clock_hz       = 100e6
data_hz        = 10e6
resolution_tau = 5
direct         = "yes"
