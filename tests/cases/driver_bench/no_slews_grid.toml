# Characterisation grid that lost its slews
loads_pf = [0.0005, 0.002, 0.006, 0.02, 0.06]
