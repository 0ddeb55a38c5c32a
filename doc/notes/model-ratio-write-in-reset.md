# Model: ratio write lost in the logic's reset release

The first bench run locked every cold start at load 8, although the runs at N = 12, 14 and 18 wrote the ratio register on the first falling reference edge after `rst_n` rose. The logic releases its reset two reference cycles after `rst_n` through its synchroniser, so the write fell inside its reset. The model now waits eight reference cycles after the release before the write, and the cold starts lock at loads 6, 7, 8 and 9 on bands 10, 16, 23 and 29.
