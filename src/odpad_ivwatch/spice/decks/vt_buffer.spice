* ${model}, ${column} column, ${edge} edge: the I-V tables with pullup and pulldown scaled by Ku and Kd
.subckt ${name} pad
Vku ku 0 pwl(
${ku})
Vkd kd 0 pwl(
${kd})
Bpullup pad 0 i = v(ku) * pwl(${vcc} - v(pad),
${pullup})
Bpulldown pad 0 i = v(kd) * pwl(v(pad),
${pulldown})
Bgnd_clamp pad 0 i = pwl(v(pad),
${gnd_clamp})
Bpower_clamp pad 0 i = pwl(${vcc} - v(pad),
${power_clamp})
Ccomp pad 0 ${c_comp}
* A teraohm gives the pad a DC path behind a line load. Without it the first operating-point
* iteration of the ss column found a singular matrix at the pad, where the scaled tables are flat.
Rdc pad 0 1e12
.ends ${name}
