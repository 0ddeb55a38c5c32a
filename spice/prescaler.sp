* ============================================================================
* prescaler.sp  TSPC divide-by-two with complementary outputs
* ============================================================================
.subckt prescaler vdd vss clk q qb

* ----------------------------------------------------------------------------
* TSPC flip-flop, output fed back to its input
* ----------------------------------------------------------------------------
* The flop inverts, so tying its output x3 to the data input divides by two.
* x1 and x2 hold on charge while clk is high and x3 while clk is low, which is
* safe down to well below the 3 GHz end of the range.
Np1    p1     x3     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ stack of two, sized up for 5 GHz at ss
Np2    x1     clk    p1     vdd  pmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ stack of two, sized up for 5 GHz at ss
Nn1    x1     x3     vss    vss  nmos_lvt  l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n   $ single device, minimum
Np3    x2     clk    vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ precharge within half a 5 GHz cycle
Nn2    x2     x1     n2     vss  nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ stack of two, evaluates on the rising edge
Nn3    n2     clk    vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ stack of two, evaluates on the rising edge
Np4    x3     x2     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ drives the feedback and output inverter
Nn4    x3     x2     n4     vss  nmos_lvt  l=20n nfin=2   asej=9.18e-16  adej=1.836e-15 psej=68n    pdej=190n  $ stack of two, matches Np4
Nn5    n4     clk    vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=9.18e-16  psej=190n   pdej=68n   $ stack of two, matches Np4

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
Nqbp   qb     x3     vdd    vdd  pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ light load on the dynamic node x3
Nqbn   qb     x3     vss    vss  nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n  $ light load on the dynamic node x3
Nqp    q      qb     vdd    vdd  pmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n  $ drives about 25 clock gates of the counter
Nqn    q      qb     vss    vss  nmos_lvt  l=20n nfin=4   asej=3.672e-15 adej=3.672e-15 psej=380n   pdej=380n  $ drives about 25 clock gates of the counter

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cwclk  clk    vss    {cwire}
Cwp1   p1     vss    {cwire}
Cwx1   x1     vss    {cwire}
Cwx2   x2     vss    {cwire}
Cwn2   n2     vss    {cwire}
Cwx3   x3     vss    {cwire}
Cwn4   n4     vss    {cwire}
Cwq    q      vss    {cwire}
Cwqb   qb     vss    {cwire}
.ends prescaler
