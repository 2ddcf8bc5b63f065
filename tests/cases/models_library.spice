* small model library for the include writer: each section but tt is garbled

* typical corner
.lib tt
.param corner_factor=1

* continuous models
.include continuous/models_small.spice

* legacy discrete models
.include corners/tt.spice
.endl tt

.lib bare
.include
.endl bare

.lib quote
.include "continuous/models_small.spice
.endl quote

.lib trailing
.include continuous/models_small.spice continuous/other.spice
.endl trailing

.lib outside
.include sonos/models_small.spice
.endl outside

.lib unreadable
.include continuous/models_absent.spice
.endl unreadable

.lib option
.param corner_factor=1
.option scale=1e-6
.endl option

.lib nested
.lib tt
.endl nested

.lib mismatch
.param corner_factor=1
.endl tt

.lib open
.param corner_factor=1
