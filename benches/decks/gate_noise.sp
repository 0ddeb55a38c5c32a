Noise of a PFD path gate held at its switching point
* ============================================================================
* gate_noise.sp  Switching-point noise of a PFD path inverter
* ============================================================================
.include header.spice

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.param f_start = 1k
.param f_stop  = 10t
.csparam f_start = {f_start}
.csparam f_stop  = {f_stop}

* ngspice runs no noise analysis under KLU, so this deck asks for Sparse.
.options sparse

* ----------------------------------------------------------------------------
* Gate and load
* ----------------------------------------------------------------------------
* The gate has the fins of the PFD's output inverters and drives a copy of
* itself. Its input is tied to its output, which holds it at its trip point.
Vsup   vdd    0      {vdd}
Ngp    trip   trip   vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Ngn    trip   trip   0      0      nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nlp    load   trip   vdd    vdd    pmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Nln    load   trip   0      0      nmos_lvt  l=20n nfin=2   asej=1.836e-15 adej=1.836e-15 psej=190n   pdej=190n
Cwt    trip   0      {cwire}
Cwl    load   0      {cwire}
Iin    0      trip   dc 0 ac 1

.control
set noaskquit
op
let v_trip = v(trip)
echo "trip_v = $&v_trip"

noise v(trip) iin dec 10 $&f_start $&f_stop
setplot noise1
let count = length(frequency)
let index = 0
while index < count
  let point_f = real(frequency[index])
  let point_s = onoise_spectrum[index]
  echo "noise_f_$&index = $&point_f"
  echo "noise_s_$&index = $&point_s"
  let index = index + 1
end
echo "noise_points = $&count"
quit 0
.endc
.end
