RC stage whose control block stops before its hand-over
* ============================================================================
* pipe_rc_early.sp  Pulse into an RC, control block cut short by an error
* ============================================================================
V1 a 0 pulse(0 1 1n 10p 10p 2n 4n)
R1 a b 1k
C1 b 0 1p
.tran 1p 20n 0 10p
.control
run
let broken = v(nowhere)
.endc
.end
