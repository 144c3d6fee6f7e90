m_scaling: does one instance written m = 4 scatter like four separate units? One mismatch sample
* Measures, in one mismatch sample (the runner sets the seed; the models are the kit's mismatch set),
* the drain currents of three groups of the kit's nmos unit, biased alike in weak inversion:
*   ia  one instance written m = 4, as the kit map writes it (SG13G2: ng = 1, m = 4; SKY130:
*       m = 4, mult = 4)
*   ib  four separate one-unit instances in parallel, each its own draw
*   ic  one one-unit instance: the relative sigma that an m = 4 instance keeps if the model does not
*       scale its draw with m (SKY130's m alone does so, design review R3)
* Over seeds, the relative sigma of ia should equal that of ib and be half that of ic (Pelgrom: sigma
* ~ 1/sqrt(m W L); SG13G2's delvto and factuo carry sqrt(m l w) in sg13g2_moslv_mod_mismatch.lib).
*   ia_na, ib_na, ic_na  drain currents, nA
* The instance lines are written by Python (Kit.instance) at the devices marker.
* @models
.param unit_w = 16      $ um, the tlquad unit
.param unit_l = 20      $ um
.param vgs = 0.35       $ V, weak inversion: a few nA a unit (Python sets it per kit)
.param vds = 0.9        $ V

Vg g 0 {vgs}
Vd d 0 {vds}
Va d da 0
Vb d db 0
Vc d dc 0
* @devices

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
