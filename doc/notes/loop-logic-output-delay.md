# Loop deck stalled on a logic output bridge

The first loop decks with the logic in d_cosim left the model's output delay at its default of 1 ns, which moved every control edge a quarter of a reference period behind the reference edge that caused it. With the delay set to 1 ps, a 70 ns run at tt (band 12, trim code 13, 4 ps step) stopped at 13 ns with "Timestep too small" on the branch of the output bridge that drives band3. An output event 1 ps after the input crossing that caused it lands inside the analog step that found the crossing, and the step shrank to 5e-24 s. The deck now sets a 20 ps output delay, about the clock-to-output delay of a flop of the kit, and 1 ps on the input bridges. The same 70 ns run then ran through in 170 s of CPU.
