# Bias: five filter time constants do not reach 1%

The vbn filter settles through its resistor and the output diode in series, so vbn follows a time constant longer than Rf·Cf, and the multiplier and the falling current first take 5 to 10 ns to start. The start-up runs of `benches/bias_bench.py` measured the time from en rising until the filtered vbn stays within 1% of its final level. With Rf·Cf at 1.2·1.2 times nominal (1.872 µs), five time constants make 9.36 µs, while the runs took 10.84 µs at ss, 10.38 µs at ss and -40 C and 9.94 µs at ff with R and C at 1.2. At tt (Rf·Cf 1.300 µs) the run took 7.31 µs, 5.6 time constants. The bias wait must therefore be six time constants at 1.2 (11.2 µs) or longer for vbn to be within 1% when the first count starts.
