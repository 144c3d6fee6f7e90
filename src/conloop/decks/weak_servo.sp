weak_servo: gate-source voltage of a transistor held at one drain voltage and one drain current
* Measures the VGS at which one transistor, drain held at vds, sinks iin: an ideal source feeds
* iin into the gate node and a current-controlled source draws the measured drain current back
* out of it, so the gate settles where the drain current equals iin (as a diode does, but with
* its drain at vds). Source and bulk at 0 V; a pmos runs with pol = -1. Two runs at two vds give
* the drain-induced shift of threshold by operating points alone (conloop.weak; design review R2).
*   vgs_v   the gate-source voltage, V
*   id_na   the drain current, nA (equals iin: the servo settled)
* @models
.param pol = 1
.param iin = 10n           $ A
.param vds = 0.3           $ V
.param servo_gain = 1      $ the servo draws back the drain current one for one
.param gmin_s = 1e-15      $ S, as in weak_sweep
.option gmin={gmin_s}
.csparam pol = {pol}

Vd dd 0 {pol*vds}
Vm dd d 0                  $ 0 V: measures the drain current
Ig 0 g {pol*iin}
Fg g 0 Vm {servo_gain}
* @devices

.control
op
let vgs_v = pol*v(g)
let id_na = pol*i(Vm)*1e9
print vgs_v
print id_na
.endc
.end
