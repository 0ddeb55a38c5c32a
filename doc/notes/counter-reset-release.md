# Counter: first div period short after reset

The divider bench (benches/decks/divider.sp, tt, 5.0 GHz, load 6) showed the first div edge 0.33 input cycles after rst fell, and the first div period 11.16 input cycles long instead of 12. Reset acted on the output stage of each TSPC flop only, so a flop released while the clock was high at once showed the state it had sampled during reset, and the first edge followed the reset release rather than a clock edge. The feedback gate now also holds d0 low while rst is high, so every flop samples its own reset state and nothing moves until the first rising clock edge after release. After the change the first period is 12.00 cycles at 5.0 GHz. When rst falls inside the flop's setup window the first edge is still full swing but up to 6 ps late, as seen at 4.0 GHz.
