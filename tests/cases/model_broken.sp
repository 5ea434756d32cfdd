model deck that must fail
* ============================================================================
* model_broken.sp : an unknown cell, which must fail
* ============================================================================
v1     a 0 1
x1     a 0 no_such_cell
.control
op
print v(a)
.endc
.end
