* sections for the model loader test
.lib tt
.param corner_factor=1
.include parts/devices.spice
.lib sections.lib.spice shared
.endl tt

.lib shared
.include "parts/passives.spice"
.endl shared
