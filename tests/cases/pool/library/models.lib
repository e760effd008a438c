* two sections of a small model library
.lib typical
.include parts/typical.inc
.lib models.lib common
.endl typical

.lib slow
.include parts/absent.inc
.endl slow

.lib common
.include "parts/common.inc"
.endl common
