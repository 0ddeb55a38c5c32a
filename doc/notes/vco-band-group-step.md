# Band overlap of 33% at ss every fourth band

With fixed loads of 10 fins in the base branch and 5, 10 and 21 fins on bits 2, 3 and 4, the stepped band table at ss gave a least band overlap of 32.9%, between bands 3 and 4, and 44%, 52% and 54% at the steps into bands 8, 12 and 16, against 74 to 95% elsewhere. Bits 1 and 0 switch only tail current, so the load changes only at every fourth band, and each of those steps added one tuning fin with five or six fixed fins. At ss, band 3 spanned 2.536 to 2.939 GHz and band 4 2.819 to 3.186 GHz. Raising the base to 14 fixed fins narrowed both bands and cut the overlap to 15%, while bit 2 at 2 fixed fins alone raised it to 57%. The fixed fins are now 12 on the base and 3, 7 and 14 on bits 2, 3 and 4, so each fourth-band step adds one tuning fin with three or four fixed fins. A short stepped run at ss then gave 42% between bands 3 and 4, 49% between 7 and 8 and 64% between 15 and 16.
