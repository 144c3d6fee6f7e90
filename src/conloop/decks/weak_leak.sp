weak_leak: off current of one geometry at VGS = 0, with five drain junctions
* Measures the drain current of five identical transistors (W, L) at VGS = 0 and VDS = vds,
* source and bulk at 0 V, which differ only in the drain junction given to the model:
*   i_base_pa     drain area a1, perimeter p1
*   i_area_pa     drain area a2, perimeter p1: (i_area - i_base) / (a2 - a1) is the leakage per area
*   i_perim_pa    drain area a1, perimeter p2: (i_perim - i_base) / (p2 - p1) is the leakage per length
*   i_none_pa     drain area and perimeter 0: the channel's off current, with whatever junction the
*                 model keeps at zero area (a gate edge)
*   i_default_pa  no drain area or perimeter given: the off current with the kit's default junction
* (conloop.weak; architecture, section 3: 19 pA at ff, 85 C, W = L = 20 um). Currents in pA, positive
* for either polarity (a pmos runs with pol = -1). The source junction sits at 0 V and leaks nothing.
* @models
.param pol = 1
.param vds = 1.8           $ V, the supply
.param a1 = 10             $ um2, drain area of the base device
.param a2 = 410            $ um2
.param p1 = 21             $ um, drain perimeter of the base device
.param p2 = 121            $ um
.param gmin_s = 1e-15      $ S: ngspice's default 1e-12 across each junction adds 1.8 pA at 1.8 V
.option gmin={gmin_s}
.csparam pol = {pol}

Vd dd 0 {pol*vds}
Vbase dd d1 0
Varea dd d2 0
Vperim dd d3 0
Vnone dd d4 0
Vdef dd d5 0
* @devices

.control
op
let i_base_pa = pol*i(Vbase)*1e12
let i_area_pa = pol*i(Varea)*1e12
let i_perim_pa = pol*i(Vperim)*1e12
let i_none_pa = pol*i(Vnone)*1e12
let i_default_pa = pol*i(Vdef)*1e12
print i_base_pa
print i_area_pa
print i_perim_pa
print i_none_pa
print i_default_pa
.endc
.end
