* library.spice   a library written for tests/test_kit.py, two sections and three faults
.lib aa
.param corner_factor=1
.include models/one.spice
.endl aa

.lib bb
.include models/one.spice
.include "models/one.spice"
.endl bb

* faults
.lib missing_include
.include models/none.spice
.endl missing_include

.lib nested
.lib library.spice aa
.endl nested

.lib wrong_end
.param x=1
.endl aa

.lib twice
.endl twice
.lib twice
.endl twice

.lib open
.param y=2
