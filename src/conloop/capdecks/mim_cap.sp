mim_cap: capacitance of MIM capacitors, by an .ac run
* Each size k is one capacitor from node t<k> to ground, driven by its own small ac source Vc<k>
* (1 V ac, 0 V dc); C = -Im(i(Vc<k>)) / (2 pi f) at two low frequencies (1 Hz and 10 Hz), which must
* agree. The instance lines are written by conloop.caps (mim_instance) for the kit. Printed, for each k:
*   c<k>_lo_ff       C at f_lo_hz, fF
*   c<k>_hi_ff       C at f_hi_hz, fF
* and once: f_lo_hz, f_hi_hz (the two frequencies of the .ac run).
* @models
.param gmin_s = 1e-15      $ S, as in weak_servo
.option gmin={gmin_s}

* @devices

.control
ac dec 1 1 10              $ 1 Hz and 10 Hz (ngspice 45 runs `ac lin 2 1 10` at 1 Hz alone)
let f_lo_hz = real(frequency[0])
let f_hi_hz = real(frequency[1])
print f_lo_hz
print f_hi_hz
* @ac_figures
.endc
.end
