Bias output current over supply and temperature
* ============================================================================
* bias_dc.sp  Bias output current over supply and temperature
* ============================================================================
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
Vsup   vdd    0      dc {vdd} ac 1
Venin  en_in  0      0
Xen    en_in  en     vdd    0      bench_inv
Cwen   en     0      {20*cwire}                              $ bias_en route, as in pll.sp

.subckt bench_inv in out vdd vss
Nip    out    in     vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nin    out    in     vss    vss    nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
.ends bench_inv

* ----------------------------------------------------------------------------
* Bias under test
* ----------------------------------------------------------------------------
Xbias  vdd    0      en     vbn    vbp    bias
Cwvbn  vbn    0      {10*cwire}                              $ vbn route, as in pll.sp

* ----------------------------------------------------------------------------
* Replica of the output diode
* ----------------------------------------------------------------------------
* A copy of Nn3 and its source switch, with its drain held at vbn, carries
* exactly the current of Nn3 without a probe inside the cell.
Erep   rdrive 0      vbn    0      1
Vrep   rdrive rd     0
Nrep   rd     vbn    rs     0      nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n
Nrsw   rs     vdd    0      0      nmos_lvt  l=20n nfin=8   asej=3.672e-15 adej=3.672e-15 psej=272n   pdej=272n

.control
set noaskquit

* corner's own supply and temperature
op
let i_own = i(vrep)
let v_own = v(vbn)
echo "bias_own $&i_own $&v_own"

* filter corner from the diode node to vbn
ac dec 50 1k 100meg
let ratio = mag(v(vbn)/v(xbias.vbnd))
meas ac f_corner when ratio=0.70710678 fall=1
echo "bias_filter_hz $&f_corner"

* supply and temperature
foreach temp_c -40 -20 0 25 50 75 100 125
  foreach vdd_v 0.665 0.7 0.735
    option temp=$temp_c
    alter vsup dc=$vdd_v
    op
    let i_point = i(vrep)
    echo "bias_point $temp_c $vdd_v $&i_point"
  end
end
echo "bias_dc_done"
quit 0
.endc
.end
