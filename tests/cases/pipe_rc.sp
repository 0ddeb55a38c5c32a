RC stage for the pipe-mode session tests
* ============================================================================
* pipe_rc.sp  Pulse into an RC, handed to the bench at 20 ns
* ============================================================================
V1 a 0 pulse(0 1 1n 10p 10p 2n 4n)
R1 a b 1k
C1 b 0 1p
.save v(a) v(b)
.tran 1p 200n 0 10p
.control
stop when time > 20n
run
echo rc_ready
.endc
.end
