# ==============================================================================
# bounds.toml : drift bounds of the baseline figures
# ==============================================================================
# A figure drifts by its change over the baseline's magnitude. Where floor_ps is
# given, the bound is the larger of percent and floor_ps over that magnitude.
#
# log10 MTBF has no bound. It follows from tau and T0, and a tau drift of 2.9%
# moves it by about 2.4 decades at the 9.6 ns resolution time of a 100 MHz
# clock (tau 48 ps), so a bound of its own would override the tau bound. Its
# drift is printed for every condition and never decides the verdict.

# ------------------------------------------------------------------------------
# Metastability
# ------------------------------------------------------------------------------

[tau_ic]
percent = 3.0
source  = "the specification"
reason  = "The specification bounds the drift of tau at 3%, for each method that measures it."

[tau_fit]
percent = 3.0
source  = "the specification"
reason  = "The specification bounds the drift of tau at 3%, for each method that measures it."

[t0]
percent = 10.0
source  = "the project"
reason  = """
T0 is extrapolated from the middle of the fit region down to t_far, so it moves
much more than tau. Measured on the fit records of run run-20261220T021132Z at
tt_025C_1v80, with each line held at the middle of its region in ln delta,
d ln(T0) / d ln(tau) is -8.53 on fs_tg_dff_1 and -7.22 on
sky130_fd_sc_hd__dfxtp_1, so a 1.5% tau change moves T0 by 12.8% and 10.8%.
The 10% bound is reached by a tau change of 1.17% and 1.39% on these cells,
which is inside the 3% tau bound."""

# ------------------------------------------------------------------------------
# Liberty figures at the sweep conditions
# ------------------------------------------------------------------------------

[clock_q_rise]
percent  = 3.0
floor_ps = 1.0
source   = "the project"
reason   = "Held to the 3% of the tau bound. The 1 ps floor equals the maximum step of the arcs jobs."

[clock_q_fall]
percent  = 3.0
floor_ps = 1.0
source   = "the project"
reason   = "Held to the 3% of the tau bound. The 1 ps floor equals the maximum step of the arcs jobs."

[setup_rise]
percent  = 3.0
floor_ps = 1.0
source   = "the project"
reason   = "Held to the 3% of the tau bound. The 1 ps floor is ten times the 0.1 ps resolution of the constraint bisection."

[setup_fall]
percent  = 3.0
floor_ps = 1.0
source   = "the project"
reason   = "Held to the 3% of the tau bound. The 1 ps floor is ten times the 0.1 ps resolution of the constraint bisection."

[hold_rise]
percent  = 3.0 %
floor_ps = 1.0
source   = "the project"
reason   = "Held to the 3% of the tau bound. The 1 ps floor is ten times the 0.1 ps resolution of the constraint bisection."

[hold_fall]
percent  = 3.0
floor_ps = 1.0
source   = "the project"
reason   = "Held to the 3% of the tau bound. The 1 ps floor is ten times the 0.1 ps resolution of the constraint bisection."
