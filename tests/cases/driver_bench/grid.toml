# Characterisation grid with the slews of the delay tables
slews_ns = [0.01, 0.04, 0.15, 0.5, 1.5]
loads_pf = [0.0005, 0.002, 0.006, 0.02, 0.06]
