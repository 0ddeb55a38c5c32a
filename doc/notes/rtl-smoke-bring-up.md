# First runs of the directed logic bench

The first cold start of `tests/rtl/tb_smoke.sv` stopped at its own check with `gate_en` low on the edge where `lock` rose. The sequencer registers `gate_en` from its state, so the gate opens one reference cycle after lock is declared, and the check now waits two cycles. The first run of the missing-edge case reported a relock after 0 µs, because `lock` falls two to three reference cycles after the long cycle, once the edge count and the pulse flags have passed their synchronisers, and the bench looked while it was still high. It now waits eight cycles and requires `lock` to be low first. The pinned case printed a highest `div_mid` of 585 MHz, which came from the bench's filter integrating without limits while the ring was clamped and from the force level being applied after the frequency was computed in the same step. The bench now applies the force first and keeps `vctrl` between 0 and vdd, and the highest `div_mid` of the case is 263 MHz.
