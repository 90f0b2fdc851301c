* Model library whose section includes nothing
.lib tt
.param corner_factor=1
.endl tt
