# Cost of the loop under the logic

All figures are CPU seconds of one ngspice thread (ngspice 45, Sparse solver, method trap) read from the run's log or from the bench's printed loop_cpu_s_per_ns. Every run here is schematic. The probe runs shared the eight cores with one or two other runs, and the three `make loop` runs ran together beside other work, so the figures carry a few tens of percent of load.

## Cost per simulated nanosecond

The runs are listed in the table below.

| Run | Deck | Corner | Step | Simulated | CPU | CPU per ns |
|---|---|---|---|---|---|---|
| Before: loop deck of commit 2f1618c, band 12, trim code 13, preset 0.3506 V, nominal cells | bench sources, alignment at 44 and 54 ns | tt | 2 ps | 100 ns | 502.0 s | 5.02 s |
| After: loop deck under the logic, band 12, trim code 13, nominal cells | d_cosim | tt | 2 ps | 100 ns | 505.2 s | 5.05 s |
| After, the same | d_cosim | tt | 4 ps | 70 ns | 170.8 s | 2.44 s |
| After, the same with xtrtol=7 | d_cosim | tt | 4 ps | 70 ns | 171.4 s | 2.45 s |
| After, the same with KLU | d_cosim | tt | 4 ps | 70 ns | 165.1 s | 2.36 s |
| `make loop CORNER=tt`, commit 5091bbf, seed 6 | d_cosim | tt | 4 ps | 457.1 ns | 1526 s | 3.34 s |
| `make loop CORNER=ss`, commit 5091bbf, seed 9 | d_cosim | ss | 4 ps | 473.1 ns | 1480 s | 3.13 s |
| `make loop CORNER=ff`, commit 5091bbf, seed 9 | d_cosim | ff | 3 ps | 541.1 ns | 2426 s | 4.48 s |

At the same 2 ps step the logic, its bridges and the 22 inverters cost under 1% more than the bench sources. The step sets the cost: every run takes very nearly its largest step throughout (17766 points in 70 ns at 4 ps). ngspice lowers trtol to 1 for XSPICE devices, but setting it back to 7 with xtrtol changed neither the points nor the cost, and KLU saved 3%, so the deck keeps the defaults. The whole runs cost more per ns than the 70 ns probes, because they ran three at a time and because the clock gate and the pump switch through most of them.

## Cost per corner

The loop bench now also runs the model's cold start (ring table, mode runs, pump, PFD and divider decks, about 250 s at tt), the tuning curve of the band and ten pump decks for the seed search before the loop run. The whole bench took 31.2 CPU minutes at tt, 29.9 at ss and 49.3 at ff, the last two up to their failures at the settling check, which left only one pump deck and the figures undone. The loop bench of the sign-off run of commit a5bc68e took 19.9 CPU minutes at ss at a 2 ps step.

The run's length follows the logic. The first comparison starts 0.28 to 0.94 ns off, the lock detector needs 64 clean cycles (256 ns) after the pulses have fallen under 200 ps, and the lock window adds 92 ns, so the runs last 457 to 541 ns. At ff the 3 ps step and the longest run make the bench the dearest, and the three corners together come to about 110 CPU minutes, which leaves CI's 150 minutes too little for the blocks benches and the faults. Shorter runs would need an earlier first div edge after the ring's restart or a shorter lock count in the loop bench.

## Cost with the aligned start

The loop deck now starts the first comparison ahead along the ring's drift at the force level and the bench builds the logic with a lock count of 24 (loop-logic-aligned-start.md). The runs of `make loop` before and after are listed in the table below. All are schematic on the worst pump seed, the later ones on the pump of spice/cp.sp from commit 5713cd0, and each set of three corners ran together beside the runs of other benches, so the machine held seven to eight busy cores. Bench CPU is the printed bench_cpu_min, or the user and system time of `make loop` up to a failure.

| Commit | Corner | Step | Run length | Loop CPU per ns | Bench CPU | Result |
|---|---|---|---|---|---|---|
| 5091bbf | tt | 4 ps | 457.1 ns | 3.34 s | 31.2 min | figures |
| 5091bbf | ss | 4 ps | 473.1 ns | 3.13 s | 29.9 min | failed at the settling check |
| 5091bbf | ff | 3 ps | 541.1 ns | 4.48 s | 49.3 min | failed at the settling check |
| a766d76 | tt | 4 ps | 254.0 ns | 3.77 s | 21.7 min | figures |
| bbc063e | ss | 4 ps | 309.7 ns | 3.68 s | 25.1 min | figures |
| 0bcb12b | ff | 3 ps | 329.8 ns | 5.03 s | 36.8 min | figures |

The runs are 44% shorter at tt, 35% at ss and 39% at ff, and every lock check now passes at every corner. The cost per ns rose with the load of the machine rather than with the deck, so the bench saved 30% at tt. Outside the loop run the bench spends about 6 CPU minutes at tt and ss (the model's cold start, the tuning curve, ten pump decks for the seed search and the pump at the code) and about 9 at ff. Under this load no corner meets the 15 CPU minutes a corner that CI's budget needs. At the 2.44 s per ns of the 70 ns probe above, the tt loop run would cost about 10 minutes, but no run on a quiet machine was made. At ff the 3 ps step and the 63 MHz offset of the ring at the force level keep the run near 330 ns.

The loop bench no longer runs the model's cold start. Its start now comes from the trim bench's ring runs near the committed table's band, which took 0.5 to 0.8 CPU minutes a corner where the cold start took 5.0 to 9.6 (doc/notes/loop-start-cost.md).
