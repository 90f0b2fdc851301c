* Model library whose section loads another section
.lib tt
.param corner_factor=1
.include models/tt.spice
.lib models/common.spice tt
.endl tt
