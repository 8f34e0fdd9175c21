[condition.direct_5tau]
clock_hz       = 100e6
data_hz        = 10e6
resolution_tau = 5
direct         = true

[condition.direct_8tau]
clock_hz       = "100e6"
data_hz        = 10e6
resolution_tau = 8
direct         = true
