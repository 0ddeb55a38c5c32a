# Divider: search range below the divider's limit

The divider search was first planned as a bisection between 4 and 8 GHz. A run of `benches/decks/divider.sp` at ss with load 9 divided correctly at 8 GHz, and further runs at 12 and 16 GHz also gave 18 input cycles in each of the three periods after the first, so the bisection would only have returned its upper end after five runs. The search now probes 16 GHz first and stops there when the chain divides, reporting the figure as capped, and bisects from 4 to 16 GHz in five steps only when it does not. The first period after reset is up to 0.15 cycles short because reset releases inside the flops' setup window, so a period counts as correct within 0.25 cycles of the ratio.
