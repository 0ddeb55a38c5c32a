* ============================================================================
* counter.sp  Loadable Johnson counter dividing by 6 to 9
* ============================================================================

* ----------------------------------------------------------------------------
* TSPC flip-flop, inverting, reset low
* ----------------------------------------------------------------------------
* out = not d, taken on the rising clock edge. The reset device sits on the
* output stage only, so the flop leaves reset on a valid next state whatever
* the clock phase.
.subckt counter_flop_lo vdd vss d clk rst out
Np1    p1     d      vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ minimum, 400 ps cycle
Np2    x1     clk    p1     vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ minimum, 400 ps cycle
Nn1    x1     d      vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum
Np3    x2     clk    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ precharge, minimum
Nn2    x2     x1     n2     vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ evaluate, minimum
Nn3    n2     clk    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ evaluate, minimum
Nr1    p4     rst    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ cuts the pull-up during reset
Np4    out    x2     p4     vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ output stage, minimum
Nn4    out    x2     n4     vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ output stage, minimum
Nn5    n4     clk    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ output stage, minimum
Nr2    out    rst    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ forces out low
Cwp1   p1     vss    {cwire}
Cwx1   x1     vss    {cwire}
Cwx2   x2     vss    {cwire}
Cwn2   n2     vss    {cwire}
Cwp4   p4     vss    {cwire}
Cwn4   n4     vss    {cwire}
Cwout  out    vss    {cwire}
.ends counter_flop_lo

* ----------------------------------------------------------------------------
* TSPC flip-flop, inverting, reset high
* ----------------------------------------------------------------------------
.subckt counter_flop_hi vdd vss d clk rstb out
Np1    p1     d      vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ minimum, 400 ps cycle
Np2    x1     clk    p1     vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ minimum, 400 ps cycle
Nn1    x1     d      vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum
Np3    x2     clk    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ precharge, minimum
Nn2    x2     x1     n2     vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ evaluate, minimum
Nn3    n2     clk    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ evaluate, minimum
Np4    out    x2     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ output stage, minimum
Nn4    out    x2     n4     vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ output stage, minimum
Nn5    n4     clk    n5     vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=4.59e-16  psej=34n    pdej=34n   $ output stage, minimum
Nr1    n5     rstb   vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ cuts the pull-down during reset
Nr2    out    rstb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ forces out high
Cwp1   p1     vss    {cwire}
Cwx1   x1     vss    {cwire}
Cwx2   x2     vss    {cwire}
Cwn2   n2     vss    {cwire}
Cwn4   n4     vss    {cwire}
Cwn5   n5     vss    {cwire}
Cwout  out    vss    {cwire}
.ends counter_flop_hi

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
* Johnson bits j0 to j4 shift one place per clock, and reset puts every j at
* zero. The feedback closes the ring after j2 (load 6), j3 (load 8) or j4, and
* loads 7 and 9 also stop at the bit before, which drops one state. j0 is high
* for load/2 cycles, rounded down, and is the div output. Each flop inverts,
* so the outputs hold j or its inverse in turn and chain without inverters.
* Flop 2 takes j2 = j1 and (j0 or j2), which leaves the counting sequence alone
* but pulls every unused state back into it within a few cycles. Without that
* term loads 6, 8 and 9 each have a second, wrong cycle that a runt clock
* could reach.
.subckt counter vdd vss clk load3 load2 load1 load0 rst div div_mid

* clock and reset phases
Nckp   clkb   clk    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ clocks the div_mid flop only
Nckn   clkb   clk    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ clocks the div_mid flop only
Nrsp   rstb   rst    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ static, minimum
Nrsn   rstb   rst    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ static, minimum

* load decode, e2 = not load3, e3 = load3 or load0, e4 = load3 and load0
* load2 and load1 carry no information for loads 6 to 9 and are not used.
Nl3p   load3b load3  vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ static, minimum
Nl3n   load3b load3  vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ static, minimum
Nl0p   load0b load0  vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ static, minimum
Nl0n   load0b load0  vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ static, minimum
Ne3p1  e3     load3b vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ nand, static
Ne3p2  e3     load0b vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ nand, static
Ne3n1  e3     load3b ne3    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ nand, static
Ne3n2  ne3    load0b vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ nand, static
Ne4p1  pe4    load3b vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ nor, static
Ne4p2  e4     load0b pe4    vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ nor, static
Ne4n1  e4     load3b vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ nor, static
Ne4n2  e4     load0b vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ nor, static

* Johnson flops, q0 = not j0, q1 = j1, q2 = j2, q3 = not j3, q4 = j4
Xf0    vdd vss d0     clk    rstb   q0     counter_flop_hi
Xf1    vdd vss q0     clk    rst    q1     counter_flop_lo
Xf2    vdd vss d2     clk    rst    q2     counter_flop_lo
Xf3    vdd vss q2     clk    rstb   q3     counter_flop_hi
Xf4    vdd vss q3     clk    rst    q4     counter_flop_lo

* correction term, d2 = not (j1 and (j0 or j2))
Ncp1   d2     q1     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ oai21, static
Ncp2   pc1    div    vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ oai21, div is j0
Ncp3   d2     q2     pc1    vdd  pmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ oai21
Ncn1   d2     q1     nc1    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ oai21
Ncn2   nc1    div    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ oai21
Ncn3   nc1    q2     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ oai21

* feedback tap j3
Nj3p   j3     q3     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, buffers a dynamic node
Nj3n   j3     q3     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum, buffers a dynamic node

* feedback d0 = not (j2 e2 + j3 e3 + j4 e4), so q0 takes the new j0 inverted
* Reset also holds d0 low, so that the flops sample their reset state and the
* first div edge comes from a clock edge even when rst falls while clk is high.
Nfr    d0     rst    vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ holds d0 low in reset
Nfh    pfh    rst    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ header of the pull-up, 2 fins offset the extra stack
Nfp1   pf1    q2     pfh    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi222, 400 ps cycle leaves margin
Nfp2   pf1    load3b pfh    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi222
Nfp3   pf2    j3     pf1    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi222
Nfp4   pf2    e3     pf1    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi222
Nfp5   d0     q4     pf2    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi222
Nfp6   d0     e4     pf2    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi222
Nfn1   d0     q2     nf1    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi222
Nfn2   nf1    load3b vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi222
Nfn3   d0     j3     nf2    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi222
Nfn4   nf2    e3     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi222
Nfn5   d0     q4     nf3    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi222
Nfn6   nf3    e4     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi222

* div output, j0
Ndvp   div    q0     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives the PFD, logic and 15 um route
Ndvn   div    q0     vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives the PFD, logic and 15 um route

* half-period tap, j3 for loads 6 and 7, j4 for loads 8 and 9
Ntp1   pt1    q4     vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22, gives tapb
Ntp2   pt1    load3  vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22
Ntp3   tapb   j3     pt1    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22
Ntp4   tapb   load3b pt1    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22
Ntn1   tapb   q4     nt1    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi22
Ntn2   nt1    load3  vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi22
Ntn3   tapb   j3     nt2    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi22
Ntn4   nt2    load3b vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi22
Ntip   tap    tapb   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum
Ntin   tap    tapb   vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ minimum

* The tap rises (load-1)/2 cycles after div for odd loads, so the flop on the
* falling clock edge adds the missing half cycle.
Xfm    vdd vss tapb   clkb   rst    half   counter_flop_lo

* div_mid select, half for odd loads, tap for even loads
Nmp1   pm1    half   vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22, gives div_mid inverted
Nmp2   pm1    load0  vdd    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22
Nmp3   midb   tap    pm1    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22
Nmp4   midb   load0b pm1    vdd  pmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ aoi22
Nmn1   midb   half   nm1    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi22
Nmn2   nm1    load0  vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi22
Nmn3   midb   tap    nm2    vss  nmos_lvt  l=20n nfin=1   asej=4.59e-16  adej=9.18e-16  psej=34n    pdej=95n   $ aoi22
Nmn4   nm2    load0b vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=4.59e-16  psej=95n    pdej=34n   $ aoi22
Nmop   div_mid midb  vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives the logic and 15 um route
Nmon   div_mid midb  vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives the logic and 15 um route

* wire load
Cwclk  clk    vss    {cwire}
Cwclkb clkb   vss    {cwire}
Cwrst  rst    vss    {cwire}
Cwrstb rstb   vss    {cwire}
Cwl3   load3  vss    {cwire}
Cwl2   load2  vss    {cwire}
Cwl1   load1  vss    {cwire}
Cwl0   load0  vss    {cwire}
Cwl3b  load3b vss    {cwire}
Cwl0b  load0b vss    {cwire}
Cwe3   e3     vss    {cwire}
Cwne3  ne3    vss    {cwire}
Cwe4   e4     vss    {cwire}
Cwpe4  pe4    vss    {cwire}
Cwd0   d0     vss    {cwire}
Cwq0   q0     vss    {cwire}
Cwq1   q1     vss    {cwire}
Cwq2   q2     vss    {cwire}
Cwq3   q3     vss    {cwire}
Cwq4   q4     vss    {cwire}
Cwd2   d2     vss    {cwire}
Cwpc1  pc1    vss    {cwire}
Cwnc1  nc1    vss    {cwire}
Cwj3   j3     vss    {cwire}
Cwpf1  pf1    vss    {cwire}
Cwpf2  pf2    vss    {cwire}
Cwnf1  nf1    vss    {cwire}
Cwnf2  nf2    vss    {cwire}
Cwnf3  nf3    vss    {cwire}
Cwpfh  pfh    vss    {cwire}
Cwdiv  div    vss    {cwire}
Cwpt1  pt1    vss    {cwire}
Cwnt1  nt1    vss    {cwire}
Cwnt2  nt2    vss    {cwire}
Cwtapb tapb   vss    {cwire}
Cwtap  tap    vss    {cwire}
Cwhalf half   vss    {cwire}
Cwpm1  pm1    vss    {cwire}
Cwnm1  nm1    vss    {cwire}
Cwnm2  nm2    vss    {cwire}
Cwmidb midb   vss    {cwire}
Cwmid  div_mid vss   {cwire}
.ends counter
