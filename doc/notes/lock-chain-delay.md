# Lock detector: pulse-width chain too short at the fast library

The pulse-width chain of four HB4xp67 hold buffers was kept through the flow under `set_dont_touch`, and the flow bench gave it 156.4 ps at the fast and 324.3 ps at the slow library corner (sign-off run of commit 039fddb, layout). A cycle is clean only if UP and DN are narrower than the chain's delay. A 60 ps reset pulse, the 24.5 ps static error at N = 18 and a 100 ps phase hit add to 184.5 ps, so at the fast corner the first pulse after such a hit would end lock. The chain had been sized for the reset pulse and the offset alone, from delays that the project had recorded as 60 to 115 ps.

## 1 Choice of cells

The chain must delay at least 200 ps at the fast library and at most 450 ps at the slow one, which allows a slow-to-fast ratio of 2.25. The rising delays of chains of the kit's RVT buffers were estimated by interpolating the SS and FF NLDM tables that the flow times (`asap7sc7p5t_INVBUF_RVT_{SS,FF}_nldm_220122.lib.gz`) stage by stage. Each stage was loaded by the next stage's input and the last by the flop's clock pin. The nominal case adds 0.05 fF of wire to every net with an input slew of 10 ps (fast) and 24 ps (slow), and the worst case takes 0 to 0.6 fF with input slews of 6 to 16 ps (fast) and 12 to 36 ps (slow). The estimate gave four HB4xp67 158 ps fast and 328 ps slow, against 156.4 and 324.3 ps in the flow. It was a one-off script and is not kept. The best length of each cell is listed in the table below, with delays in ps and area in µm² per chain.

| Cell | Stages | Ratio | Fast | Slow | Least fast | Greatest slow | Area |
|---|---|---|---|---|---|---|---|
| HB4xp67 | 5 | 2.07 | 199 | 411 | 196 | 470 | 0.51 |
| BUFx4 | 13 | 1.95 | 213 | 415 | 211 | 443 | 1.33 |
| BUFx8 | 14 | 1.91 | 217 | 416 | 216 | 433 | 2.45 |
| BUFx12 | 14 | 1.90 | 213 | 405 | 211 | 419 | 3.27 |
| BUFx16f | 17 | 1.86 | 220 | 409 | 219 | 422 | 5.45 |
| BUFx24 | 13 | 1.86 | 216 | 403 | 215 | 412 | 5.69 |

At the hold buffers' ratio of 2.07 the fast delay must lie between 200 and 217 ps. HB4xp67 alone adds 40 ps a stage and misses that range, and a mix of hold buffer sizes would keep less than 10 ps of margin at one end. Fourteen BUFx12 keep 5.7% of margin at the fast end and 6.9% at the slow end over the worst case. BUFx16f and BUFx24 keep 0.5% and 1.8% more at about 1.7 times the area, and BUFx8 leaves 17 ps below the slow bound in the worst case.

## 2 Result

`signoff sim signoff/pll.toml flow` on commit 32c7e3e kept all 28 stages and gave the figures listed in the table below, from the extracted layout.

| Chain | Slow library (ps) | Fast library (ps) |
|---|---|---|
| UP | 405.0 | 213.0 |
| DN | 404.7 | 212.6 |

Both chains are 12.6 ps or more above the fast bound and 45 ps or more below the slow bound. Setup and hold slack stayed met (0.267 and 0.024 ns) with no routing violation. BUFx12 is outside the platform's list of cells barred from use, so the flow's own copy of that list, which had freed HB4xp67 for the old chain, was removed. Hold repair now takes BUFx2 (90 hold buffers against 31 HB4xp67 before), and the flow bench took 8.0 CPU minutes.

## 3 Bench

The bench took the longer of the two chains at both corners, so a short chain at the fast library would have been hidden behind the other one. It now takes the smaller delay at the fast library and the larger at the slow library. A new test showed that a stage whose rising delay was missing took the falling arc's delay in its place. Each arc heading now opens its own block, every stage needs exactly one rising delay, and every stage of the routed netlist must be reported at both corners.

## 4 Fifteenth stage

The routed layout of commit 32c7e3e gave about 216 to 220 ps from the `up` port to the wide-pulse flop's clock pin at the fast library, and the XNOR in the data path (about 18.5 ps) and the flop's setup (3 to 13 ps) come off that. The widest pulse that still leaves a cycle clean was therefore 184 to 194 ps, against the 184.5 ps of a 60 ps reset pulse, a 24.5 ps static error and a 100 ps hit. A fifteenth BUFx12 was added to each chain. `signoff sim signoff/pll.toml flow` on commit 97472b6, with the logic's 256-cycle lock rule, kept all 30 stages and gave 228.2 ps at the fast and 434.2 ps at the slow library (layout), with setup and hold slack of 0.286 and 0.026 ns and no routing violation. The effective limit at the fast library is then near 200 ps, and the slow chain keeps 15.8 ps below its bound. The effective limit was read from one-off timing reports and is not a bench figure.
