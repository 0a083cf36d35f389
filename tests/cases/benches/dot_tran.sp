* dot_tran.sp  A deck with a .tran card and no maximum step
V1 a 0 pulse(0 1 10n 1n 1n 478n 1u)
R1 a 0 1k
.tran 2n 4u 0
.end
