* Model library with a typical and a slow section

* Typical
.lib tt
.param corner_factor=1

.include models/tt.spice
.include "models/common.spice"
.endl tt

* Slow
.LIB SS
.param corner_factor=1
.include models/ss.spice
.include "models/common.spice"
.ENDL SS
