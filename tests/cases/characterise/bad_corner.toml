# busk characterisation: corners, grids and search effort

# Corners that the library is characterised and signed off at
corners = ["lay_tt_025C_1v80", "lay_xx_100C_1v60"]

# Input slews (20 to 80 %) of every delay table, in ns
slews_ns = [0.01, 0.04, 0.15, 0.5, 1.5]

# Slews of the clock and of the constrained pin in setup and hold tables
constraint_slews_ns = [0.04, 0.5]

# Output loads of an X1 slice, in pF; a drive scales them
loads_pf = [0.0005, 0.002, 0.006, 0.02, 0.06]

# Loads of the clock driver, whose outputs carry a whole column
driver_loads_pf = [0.005, 0.02, 0.05, 0.1, 0.2]

# Constraint searches
[search]
resolution_ps = 1
limit_ps = 3000
first_step_ps = 20
pushout = 0.1

# Parallel ngspice sessions, one thread each
[runner]
workers = 8
