# Blocks bench past its time-out in CI

The first whole CI run ended SIGNOFF FAIL because the blocks bench had not finished after its 30 minutes at any corner. CI runs the stock ngspice 45 build, which took about five times as long per simulated nanosecond as the build used while designing, and the bench's 64 ring runs of 12 ns at a 1 ps step, on two workers and beside the loop benches, needed more than that. The ring runs now last 8 ns at a 2 ps step, which moved the measured frequencies by less than 0.02%, and the loop bench's band search stops once it passes the target. The time-outs are 60 minutes for the blocks bench and 90 for the loop bench, and the next CI run took 40 minutes in all.
