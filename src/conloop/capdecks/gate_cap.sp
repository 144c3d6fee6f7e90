gate_cap: gate capacitance C_gg = dQ_G/dV_G of transistors in weak inversion, by an .ac run
* Each geometry k has two identical transistors. The replica (Xr<k>) is held at its drain current by a
* servo, as weak_servo.sp does: an ideal source feeds iin<k> into its gate node and a current-controlled
* source draws its drain current back out of it, so the gate settles where the drain current equals
* iin<k>, drain vds above the source. A unity VCVS copies that gate voltage to the measured device
* (Xd<k>) through a small ac source (Vgac<k>, 1 V ac, 0 V dc); the VCVS does not look back, so the
* servo sees no ac and the measured device's source, drain and bulk sit on ideal sources (ac ground).
* C_gg = -Im(i(Vgac<k>)) / (2 pi f) at two low frequencies (1 Hz and 10 Hz), which must agree: the
* channel's charge follows (its time constant, C_gg n U_T / I_D, is some microseconds at nA).
* Source at vsb above the bulk (bulk at 0 V); a pmos runs with pol = -1 (every voltage and current
* negated). Printed, for each k:
*   vgs<k>_v         gate-source voltage of the measured device, V
*   id<k>_na         drain current of the measured device, nA (equals iin<k>: the servo settled)
*   cgg<k>_lo_ff     C_gg at f_lo_hz, fF
*   cgg<k>_hi_ff     C_gg at f_hi_hz, fF
* and once: f_lo_hz, f_hi_hz (the two frequencies of the .ac run).
* @models
.param pol = 1
.param vds = 0.3           $ V, drain above source
.param vsb = 0             $ V, source above bulk
.param gmin_s = 1e-15      $ S, as in weak_servo
.option gmin={gmin_s}
.csparam pol = {pol}

Vs s 0 {pol*vsb}
Vd dd 0 {pol*(vsb+vds)}
* @devices

.control
op
* @op_figures
ac dec 1 1 10              $ 1 Hz and 10 Hz (ngspice 45 runs `ac lin 2 1 10` at 1 Hz alone)
let f_lo_hz = real(frequency[0])
let f_hi_hz = real(frequency[1])
print f_lo_hz
print f_hi_hz
* @ac_figures
.endc
.end
