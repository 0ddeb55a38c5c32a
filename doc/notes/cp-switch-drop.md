# Charge pump: UP and DN mismatch at code 30

With 6-fin PMOS and 4-fin NMOS steering switches, `benches/decks/cp.sp` gave a mismatch of +9.9% at tt, code 30 and vtune 0.20 V, and -8.7% at ss, code 16 and vtune 0.45 V. The replica leg copies the unit source, one closed 1-fin switch and the unit sink at 2.5 µA, but the main switches ran at up to 19 µA per fin, so their drop was several times the replica's and ate the headroom of the source or sink on the weak side. The switches now have 24 fins each, so the drop per fin at code 24 equals the replica's. The worst mismatch over codes 8, 16 and 30, vtune 0.20 to 0.45 V and the three corners fell to 3.2% (ss, code 8, 0.20 V).
