# Pump noise folding: 6 s of CPU in a dot product

The first budget at tt reported 11.3 s of CPU for 5.5 s of ngspice runs. The folding of the pump's on-state noise through its switching window (`model.noise.gated_noise`) took 6.1 s of CPU for 161 offsets and 11767 harmonics, because each offset's dot product went to the threaded BLAS library, and the process used more CPU than wall time. The sum is now one element-wise product over the whole table, which takes 0.1 s and gives the same result.
