weak_sweep: drain current and transconductance against gate voltage, for the slope factor and I_spec
* Measures, for one or more transistors sharing one gate sweep, the drain current and its
* derivative against the gate voltage, each device with its own drain and bulk source so that
* devices at other drain or source-bulk voltages share the sweep (conloop.weak). Sources at 0 V.
* A pmos runs with pol = -1: gate, drain and bulk at pol times the voltages, currents reported
* positive. gm is ngspice's deriv of the drain current (a polynomial through neighbouring points).
*   points   the number of sweep points written to the table
* Table sweep.txt (wrdata, scale = pol * VGS): id_K (A) and gm_K = dID/dVGS (A/V) for each device K.
* @models
.param pol = 1
.param vgs_lo = -0.3       $ V, sweep start (pol times this on the gate)
.param vgs_hi = 1.8        $ V, sweep end
.param vgs_step = 0.002    $ V: gm from deriv is then within 0.1 % of the exponential's slope
.param gmin_s = 1e-15      $ S: ngspice's default 1e-12 across each junction adds 0.5 pA at 0.5 V
.option gmin={gmin_s}
.csparam pol = {pol}

Vg g 0 0
* @devices

.dc Vg {pol*vgs_lo} {pol*vgs_hi} {pol*vgs_step}
.control
run
* @table
let points = length(v(g))
print points
.endc
.end
