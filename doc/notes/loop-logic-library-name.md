# Logic library built under an empty name

vlnggen names the shared library after the first source whose name ends in .v. The logic is written in .sv files only, so the first build wrote its library as a hidden file named `.so` and its Verilator output into `_obj_dir`, and no `pll_ctrl_cosim.so` appeared for d_cosim to load. The bench now copies the wrapper into the run folder as `pll_ctrl_cosim.v`, passes `-sv` so that Verilator still reads it as SystemVerilog, and fails the bench when the library is missing after the build.
