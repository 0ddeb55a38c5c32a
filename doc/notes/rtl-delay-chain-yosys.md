# Yosys stopped at the delay chain of the pulse check

`yosys -p "read_slang -DSYNTHESIS *.sv; synth -top pll_ctrl"` in `rtl/` ended with "unknown module 'HB4xp67_ASAP7_75t_R'" at the hold buffers of `pulse_delay.sv`. The slang front end elaborates the whole hierarchy and knows only modules that are already in the design. The kit's INVBUF library is now read first with `read_liberty -lib`, which loads its cells as blackboxes, and `make lint` gave 2217 cells with four hold buffers in each of the two delay chains.
