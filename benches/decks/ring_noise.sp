ring_noise  Ring held at bias points of its cycle for .noise
* ============================================================================
* ring_noise.sp  Noise current into each held ring node
* ============================================================================
.include header.spice
.include cells.spice
.include top.spice

* ============================================================================
* Operating point
* ============================================================================
.param b4=0         $ set by the bench
.param b3=1         $ set by the bench
.param b2=1         $ set by the bench
.param b1=0         $ set by the bench
.param b0=0         $ set by the bench
.param vtune=0.35   $ set by the bench

* ============================================================================
* Supplies and held bias
* ============================================================================
* vctrl and vbn are held by ideal sources, so the filter, pump and bias
* noise stay out of the ring's figures. The noise budget adds them itself.
Vddv    vddv   0      {vdd}
Vddb    vddb   0      {vdd}
Vddl    vddl   0      {vdd}
Vtune   vctrl  0      {vtune}
Vbn     vbn    0      DC 0.35

* ============================================================================
* Control inputs
* ============================================================================
Vrst    rstin  0      {vdd}
Nrstp   rst    rstin  vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nrstn   rst    rstin  0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

Vb4     b4in   0      {vdd*(1-b4)}
Vb3     b3in   0      {vdd*(1-b3)}
Vb2     b2in   0      {vdd*(1-b2)}
Vb1     b1in   0      {vdd*(1-b1)}
Vb0     b0in   0      {vdd*(1-b0)}
Nb4p    band4  b4in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb4n    band4  b4in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb3p    band3  b3in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb3n    band3  b3in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb2p    band2  b2in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb2n    band2  b2in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb1p    band1  b1in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb1n    band1  b1in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb0p    band0  b0in   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nb0n    band0  b0in   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n

* ============================================================================
* Oscillator
* ============================================================================
Xvco    vddv   0      vctrl  band4  band3  band2  band1  band0  rst    vbn
+       ph0p   ph0n   ph1p   ph1n   ph2p   ph2n   ph3p   ph3n   vco

* ============================================================================
* Ring buffers
* ============================================================================
Xbuf0   vddb   0      ph0p   ph0n   out0   d2s
Xbuf1   vddb   0      ph1p   ph1n   out1   d2s
Xbuf2   vddb   0      ph2p   ph2n   out2   d2s
Xbuf3   vddb   0      ph3p   ph3n   out3   d2s
Cout0   out0   0      {0.5f*cscale}
Cout1   out1   0      {0.5f*cscale}
Cout2   out2   0      {0.5f*cscale}
Cout3   out3   0      {0.5f*cscale}
Cw0p    ph0p   0      {4*cwire}
Cw0n    ph0n   0      {4*cwire}
Cw1p    ph1p   0      {4*cwire}
Cw1n    ph1n   0      {4*cwire}
Cw2p    ph2p   0      {4*cwire}
Cw2n    ph2n   0      {4*cwire}
Cw3p    ph3p   0      {4*cwire}
Cw3n    ph3n   0      {4*cwire}

* ============================================================================
* Held ring nodes
* ============================================================================
* Each node is held by an ideal source at its snapshot voltage, which shorts
* it for the noise. The source's current, turned into the voltage of a
* noiseless CCVS at 1 V/A, is the short-circuit noise current into the node.
Vhph0p  ph0p   0      DC 0.35 AC 0
Vhph0n  ph0n   0      DC 0.35 AC 0
Vhph1p  ph1p   0      DC 0.35 AC 0
Vhph1n  ph1n   0      DC 0.35 AC 0
Vhph2p  ph2p   0      DC 0.35 AC 0
Vhph2n  ph2n   0      DC 0.35 AC 0
Vhph3p  ph3p   0      DC 0.35 AC 0
Vhph3n  ph3n   0      DC 0.35 AC 0
Hsph0p  sph0p  0      Vhph0p 1
Hsph0n  sph0n  0      Vhph0n 1
Hsph1p  sph1p  0      Vhph1p 1
Hsph1n  sph1n  0      Vhph1n 1
Hsph2p  sph2p  0      Vhph2p 1
Hsph2n  sph2n  0      Vhph2n 1
Hsph3p  sph3p  0      Vhph3p 1
Hsph3n  sph3n  0      Vhph3n 1

* The input source of .noise only names an input, it drives nothing.
Vnin    nin    0      DC 0 AC 1
Rnin    nin    0      1k

* ============================================================================
* Analysis
* ============================================================================
* The bench sets the solver in points.spice, Sparse for the .noise runs,
* because KLU gives wrong .noise results, and KLU for the capacitance runs.
* Direct Newton from zero does not reach these operating points within 400
* iterations, so it is cut at 20 and gmin stepping goes on from its last
* iterate. Skipping it instead left some bias points to source stepping or
* to no operating point at all (doc/notes/ring-noise-operating-point.md).
.options itl1=20
.include points.spice
.end
