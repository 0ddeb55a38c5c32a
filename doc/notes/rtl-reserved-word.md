# Register bit named after a C++ word

Verilator's lint of `registers.sv` and `sequencer.sv` as tops stopped with SYMRSVDWORD on a signal called `override`, which is a word of C++ that Verilator's generated model would have to rename. The bit is now `manual_mode`, and every module lints clean with `-Wall`.
