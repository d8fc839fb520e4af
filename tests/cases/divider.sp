* divider ramped to 3 V, written as a binary raw file
v1 in 0 pwl 0 0 1u 3
r1 in mid 2k
r2 mid 0 1k
.control
tran 10n 1u
set filetype=binary
write divider.raw
.endc
.end
