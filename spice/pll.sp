* ============================================================================
* pll.sp  PLL top joining the analog blocks
* ============================================================================
*
* Wire loads come from the floorplan estimate below, at one cwire (0.15 fF
* at the corner) per micrometre of route. The loop filter's 16 pF sets the
* floorplan: it sits beside the pump, and the ring, buffers and divider sit
* in a row along its edge.
*
*   net                      route (um)
*   vctrl (pump-filter-ring)     30
*   ring phases to buffers        4
*   clk_div to prescaler          6
*   prescaler to counter          4
*   div to PFD and logic         15
*   div_mid to logic             15
*   ref to PFD                   20
*   up, dn pairs to pump          5
*   clk_vco to clock gate        10
*   clk_out to port              10
*   vbn to ring tails            10
*   control inputs               20

.subckt pll vdd vss ref ring_reset bias_en
+ band4 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0
+ load3 load2 load1 load0
+ hold force_lo force_mid force_hi pfd_rst gate_en
+ vctrl clk_out up dn div div_mid

* ----------------------------------------------------------------------------
* Bias and ring
* ----------------------------------------------------------------------------
xbias   vdd vss bias_en vbn vbp bias
xvco    vdd vss vctrl band4 band3 band2 band1 band0 ring_reset vbn
+       ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vco

* ----------------------------------------------------------------------------
* Ring buffers
* ----------------------------------------------------------------------------
* Stages 1 and 3 carry dummy buffers so that every stage sees the same load.
xbufdiv vdd vss ph0p ph0n clk_div d2s
xbufdm1 vdd vss ph1p ph1n dummy1  d2s
xbufout vdd vss ph2p ph2n clk_vco d2s
xbufdm3 vdd vss ph3p ph3n dummy3  d2s

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* The counter is held with the ring, so the first div edge after start-up is
* a full count.
xpre    vdd vss clk_div pq pqb prescaler
xcnt    vdd vss pq load3 load2 load1 load0 ring_reset div div_mid counter

* ----------------------------------------------------------------------------
* Phase detector, pump and filter
* ----------------------------------------------------------------------------
* The ring's gain is negative (frequency falls as vctrl rises), so the PFD's
* dn pulse drives the pump's sourcing side and up its sinking side.
xpfd    vdd vss ref div pfd_rst up upb dn dnb pfd
xcp     vdd vss dn dnb up upb trim4 trim3 trim2 trim1 trim0
+       hold force_lo force_mid force_hi vctrl cp
xlf     vctrl vss filter

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------
xgate   vdd vss clk_vco gate_en clk_out clock_gate

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cwvctrl   vctrl    vss {30*cwire}
Cwph0p    ph0p     vss {4*cwire}
Cwph0n    ph0n     vss {4*cwire}
Cwph1p    ph1p     vss {4*cwire}
Cwph1n    ph1n     vss {4*cwire}
Cwph2p    ph2p     vss {4*cwire}
Cwph2n    ph2n     vss {4*cwire}
Cwph3p    ph3p     vss {4*cwire}
Cwph3n    ph3n     vss {4*cwire}
Cwclkdiv  clk_div  vss {6*cwire}
Cwdummy1  dummy1   vss {6*cwire}
Cldummy1  dummy1   vss {0.5f*cscale}   $ prescaler input stand-in
Cwpq      pq       vss {4*cwire}
Cwpqb     pqb      vss {4*cwire}
Cwdiv     div      vss {15*cwire}
Cwdivmid  div_mid  vss {15*cwire}
Cwref     ref      vss {20*cwire}
Cwup      up       vss {5*cwire}
Cwupb     upb      vss {5*cwire}
Cwdn      dn       vss {5*cwire}
Cwdnb     dnb      vss {5*cwire}
Cwclkvco  clk_vco  vss {10*cwire}
Cwdummy3  dummy3   vss {10*cwire}
Cldummy3  dummy3   vss {0.5f*cscale}   $ clock gate input stand-in
Cwclkout  clk_out  vss {10*cwire}
Cwvbn     vbn      vss {10*cwire}
Cwvbp     vbp      vss {10*cwire}
Cwband4   band4    vss {20*cwire}
Cwband3   band3    vss {20*cwire}
Cwband2   band2    vss {20*cwire}
Cwband1   band1    vss {20*cwire}
Cwband0   band0    vss {20*cwire}
Cwtrim4   trim4    vss {20*cwire}
Cwtrim3   trim3    vss {20*cwire}
Cwtrim2   trim2    vss {20*cwire}
Cwtrim1   trim1    vss {20*cwire}
Cwtrim0   trim0    vss {20*cwire}
Cwload3   load3    vss {20*cwire}
Cwload2   load2    vss {20*cwire}
Cwload1   load1    vss {20*cwire}
Cwload0   load0    vss {20*cwire}
Cwreset   ring_reset vss {20*cwire}
Cwbiasen  bias_en  vss {20*cwire}
Cwhold    hold     vss {20*cwire}
Cwforcelo force_lo vss {20*cwire}
Cwforcemi force_mid vss {20*cwire}
Cwforcehi force_hi vss {20*cwire}
Cwpfdrst  pfd_rst  vss {20*cwire}
Cwgateen  gate_en  vss {20*cwire}
.ends pll
