* no_max_step.sp  A deck whose second transient lacks a maximum step
V1 a 0 pulse(0 1 10n 1n 1n 478n 1u)
R1 a 0 1k
.control
tran 2n 4u 0 5n
tran 2n 4u
.endc
.end
