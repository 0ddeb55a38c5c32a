# Model: the vbn filter restarted at every ring start

The first form of the bias filter in `model/ring_divider.sv` took the time at which `bias_en` rose in a process written as `always @(bias_en)`. Verilator scheduled that process like combinational logic of the module, so it ran again whenever the ring's inputs changed, and the filter's start time moved to each ring start. In the cold start at ss with the passives at 1.2 the ring's tail current therefore stood at zero at every start, all three counts of band 0 read 0, and the case ended in fault with cause band count. The process now runs on the rising edge of `bias_en`, and the same case read the ring 0.61% slow at its first start and locked on band 16.
