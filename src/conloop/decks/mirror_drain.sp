mirror_drain: copy error of a weak-inversion nfet mirror whose output drain sits above its diode
* Measures, for two 1:1 nfet mirrors of W = L (one at l_short, one at l_long), the copy error
* 100 (Iout / Iin - 1) with the diode fed iin and the output drain held at vout. In weak inversion the
* diode sits at about 0.3 V, so the output's drain is about 0.6 V higher than the diode's: the
* drain-induced shift of threshold makes the copy high (design review R2; architecture, section 3).
*   copy_short_pct, copy_long_pct  copy error at L = l_short, l_long, %
*   vdiode_short_v                 the short mirror's diode voltage, V
* @models
.param iin = 10n        $ mirror input current
.param vout = 0.9       $ output drain voltage
.param l_short = 10     $ um, W = L
.param l_long = 20      $ um, W = L

Iin1 0 a1 {iin}
Xd1 a1 a1 0 0 sky130_fd_pr__nfet_01v8 w={l_short} l={l_short} m=1 mult=1
Xo1 o1 a1 0 0 sky130_fd_pr__nfet_01v8 w={l_short} l={l_short} m=1 mult=1
Vo1 vo o1 0
Iin2 0 a2 {iin}
Xd2 a2 a2 0 0 sky130_fd_pr__nfet_01v8 w={l_long} l={l_long} m=1 mult=1
Xo2 o2 a2 0 0 sky130_fd_pr__nfet_01v8 w={l_long} l={l_long} m=1 mult=1
Vo2 vo o2 0
Vout vo 0 {vout}
.csparam iin = {iin}

.control
op
let cs = 100*(i(Vo1)/iin - 1)
let cl = 100*(i(Vo2)/iin - 1)
let vd = v(a1)
echo "copy_short_pct = $&cs"
echo "copy_long_pct = $&cl"
echo "vdiode_short_v = $&vd"
.endc
.end
