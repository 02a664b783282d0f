* stand-in for the kit's combined model library: its sections, no models
.lib tt
.endl tt

.lib ss
.endl ss

.lib ff
.endl ff
