Operating point of the enabled bias
* ============================================================================
* bias_op.sp  Settled vbn of the enabled bias
* ============================================================================
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Vddl    vddl   0      {vdd}
Ven     enin   0      0
Nenp    en     enin   vddl   vddl   pmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Nenn    en     enin   0      0      nmos_lvt l=20n nfin=1   asej=9.18e-16  adej=9.18e-16  psej=95n    pdej=95n
Xbias   vddl   0      en     vbn    vbp    bias

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
let level = v(vbn)
echo "vbn_op_v = $&level"
.endc
.end
