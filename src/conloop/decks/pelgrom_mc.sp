pelgrom_mc: drain currents of single devices of several areas in one mismatch sample, at two gate biases
* Measures, in one Monte Carlo sample (the runner sets the seed; the models are the kit's mismatch set),
* the drain current of every device instance at six points of one dc sweep of an index source vidx:
*   vidx = 0, 1, 2   gate at vgs_wi - dvg, vgs_wi, vgs_wi + dvg, drain at vds_wi  (weak inversion)
*   vidx = 3, 4, 5   gate at vgs_si - dvg, vgs_si, vgs_si + dvg, drain at vds_si  (strong inversion)
* Each instance is its own draw: SKY130 draws its threshold per instance, scaled by 1/sqrt(W L mult);
* SG13G2 its delvto and factuo per instance, scaled by 1/sqrt(m W L), and its W and L. Areas change by
* W and L, never by m (architecture, section 3). The three points of each bias give the device's own
* gm/I by a central difference, which refers its current error to a threshold error (the thesis,
* section 5.6: in weak inversion dI/I = -dVT/(n U_T) + dbeta/beta).
* A pmos is measured in the same deck with pol = -1: source and bulk at 0 V, gate and drain at pol times
* the voltages; Python turns the currents positive.
* Table written with wrdata into the run folder, one row a sweep point (scale: vidx):
*   currents.txt   v(g), v(d), then the current through each instance's 0 V drain source, A,
*                  in the order of the instance lines (Python names them)
* Figure printed:
*   points = 6     the sweep's point count, read back from the run
* @models
.param pol = 1          $ +1 nmos, -1 pmos
.param vgs_wi = 0.3     $ V, weak-inversion gate-source voltage (about IC 0.01 to 0.05)
.param vgs_si = 1.2     $ V, strong-inversion gate-source voltage
.param dvg = 0.002      $ V, half step of the central difference for gm/I
.param vds_wi = 0.9     $ V, drain-source voltage at the weak-inversion bias
.param vds_si = 1.8     $ V, drain-source voltage at the strong-inversion bias (saturated)

* The index source only counts the sweep's points (0..5; 1 and 4 are the two biases' middles), so
* that one dc sweep visits both biases and the mismatch draw stays the same over all six points.
Vidx idx 0 0
Bg g 0 V = pol * (V(idx) < 2.5 ? vgs_wi + (V(idx) - 1) * dvg : vgs_si + (V(idx) - 4) * dvg)
Bd d 0 V = pol * (V(idx) < 2.5 ? vds_wi : vds_si)
* @devices

.control
dc Vidx 0 5 1
* @table
let points = length(v(idx))
echo "points = $&points"
.endc
.end
