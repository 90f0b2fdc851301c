* Model library whose section has no end
.lib tt
.param corner_factor=1
.include models/tt.spice
.include models/common.spice
