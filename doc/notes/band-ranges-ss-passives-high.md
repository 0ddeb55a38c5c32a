# Band ranges: ss with the passives at 1.2 has no ring table

The band ranges are drawn from ring tables at tt, ss, ff and four crossings, of which the slowest ring is ff with the passives at 1.2. No table exists at ss with the passives at 1.2, where slow devices and a large resistor both slow the ring. For the logic bench's cold start at ss with R and C at 1.2, a ring was first derived by scaling each band of the tt fit by its ss table against tt and by its ff table with the passives at 1.2 against ff. That ring counted below the ranges of bands 15 and up at N = 16 (84.7 against a least of 85 on band 15), so its search would end in fault with cause band count. This is an estimate from multiplied tables and not a run, because the passives need not move the ring by the same share at ss as at ff.

The case now uses the ss table alone for the ring, with the passives at 1.2 in the loop filter, the pump and the vbn filter, and says so. Whether the band ranges hold at ss with the passives at 1.2 needs a ring table from a crossing run there.
