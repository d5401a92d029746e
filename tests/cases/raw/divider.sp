* Raw reader case: a divider of 1k over 3k on a PWL source
V1 in 0 PWL(0 0 1n 1 2n 1 3n -0.5)
R1 in out 1k
R2 out 0 3k
.control
set filetype=binary
tran 0.1n 3n
write divider.raw v(in) v(out) i(v1)
.endc
.end
