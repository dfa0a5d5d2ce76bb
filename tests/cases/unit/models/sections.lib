* library with two sections
.lib typical
.include "nested/rc_nested.inc"
.endl typical

.lib slow
.include "nested/rc_nested.inc"
.endl slow
