* Model library that includes a file that is not there
.lib tt
.param corner_factor=1
.include models/tt.spice
.include models/fast.spice
.endl tt
