mult_mismatch: does SKY130 mismatch follow m or mult? One sample of three four-unit nfets
* Measures, in one mismatch sample, the drain current of three nfets of four units each, biased
* alike in weak inversion: one instance written m = 4 mult = 4 (ia), four separate one-unit
* instances in parallel (ib), and one instance written m = 4 alone (ic). Over seeds, the relative
* sigma of ia should equal that of ib (each unit its own draw), while ic keeps one unit's sigma,
* twice as large (design review R3; architecture, section 3).
*   ia_na, ib_na, ic_na  drain currents, nA
* @models
.param unit_w = 16      $ um, the tlquad unit
.param unit_l = 20      $ um
.param vgs = 0.35       $ weak inversion: about 1 to 2 nA a unit
.param vds = 0.9

Vg g 0 {vgs}
Vd d 0 {vds}
Va d da 0
Xa da g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m=4 mult=4
Vb d db 0
Xb1 db g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m=1 mult=1
Xb2 db g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m=1 mult=1
Xb3 db g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m=1 mult=1
Xb4 db g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m=1 mult=1
Vc d dc 0
Xc dc g 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m=4

.control
op
let ia = i(Va)*1e9
let ib = i(Vb)*1e9
let ic = i(Vc)*1e9
echo "ia_na = $&ia"
echo "ib_na = $&ib"
echo "ic_na = $&ic"
.endc
.end
