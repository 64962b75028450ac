* ----------------------------------------------------------------------------
* trim_code.sp
* Committed gain trim code
* ----------------------------------------------------------------------------

* Chosen by the trim bench at typical and held at every corner.
.param trim_code = 6
