# Charge pump deck: a trim code with no DC solution at tt

The first pump deck solved each pair of trim codes with a fresh `dc` sweep, and most solutions needed gmin or source stepping, at 1.5 to 9 s of CPU a pair at ss. At tt one pair failed all of them ("Transient op failed, timestep too small", trouble with a driver node), and the run still printed currents under the failed pair's names and counted all 32 codes as done. The log check of `measure.run_ngspice` caught the error line, so the bench failed rather than reporting them. The deck also clears its plots after each pair, so that the lines after a failed sweep cannot read an earlier pair's vectors. The warnings named internal nodes of the device models (drain and thermal nodes) as singular. The deck now sets `rshunt=1e12`, which gives those nodes a DC path, and every pair then solves directly. The currents moved in the sixth digit, and the whole deck takes 25 to 36 s of CPU per corner, against about 40 s at ss before.
