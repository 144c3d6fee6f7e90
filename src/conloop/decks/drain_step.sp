drain_step: current of one weak-inversion nfet at two drain voltages, gate fixed
* Measures 100 (I(vd_hi) / I(vd_lo) - 1) for one nfet of W = L = l_dev at gate voltage vg: the
* drain-induced shift alone, without a mirror around it. With vg the mirror's diode voltage and vd_lo
* equal to it, this is a second simulation of the mirror_drain copy error.
*   step_pct  current step, %
* @models
.param l_dev = 10       $ um, W = L
.param vg = 0.4         $ gate voltage, V
.param vd_lo = 0.4      $ V
.param vd_hi = 0.9      $ V

Vg g 0 {vg}
Vlo dlo 0 {vd_lo}
Vhi dhi 0 {vd_hi}
Xlo dlo g 0 0 sky130_fd_pr__nfet_01v8 w={l_dev} l={l_dev} m=1 mult=1
Xhi dhi g 0 0 sky130_fd_pr__nfet_01v8 w={l_dev} l={l_dev} m=1 mult=1

.control
op
let step = 100*(i(Vhi)/i(Vlo) - 1)
echo "step_pct = $&step"
.endc
.end
