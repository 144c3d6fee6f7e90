weak_diode: voltage of a diode-connected transistor fed a current
* Measures VGS = VDS of one transistor with its gate tied to its drain, fed iin from an ideal
* source; source and bulk at 0 V (conloop.weak: diode figures, design review R8; the model-bin
* probes of the L range run this deck too). A pmos runs with pol = -1, its node at pol * VGS.
*   vgs_v   the diode's gate-source voltage, V (pol times the node voltage)
*   id_na   its drain current, nA (equals iin: a check that the current went where it should)
* @models
.param pol = 1
.param iin = 10n           $ A, into the diode
.param gmin_s = 1e-15      $ S, as in weak_sweep
.option gmin={gmin_s}
.csparam pol = {pol}

Iin 0 a {pol*iin}
Vm a d 0                   $ 0 V: measures the drain current
* @devices

.control
op
let vgs_v = pol*v(a)
let id_na = pol*i(Vm)*1e9
print vgs_v
print id_na
.endc
.end
