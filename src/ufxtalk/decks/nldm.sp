* ufxtalk nldm ${cell} ${arc} when ${side} slew ${slew}
.lib cornerMOSlv.lib ${mos}
.include ${stdcell_spice}
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}
vin ${pin} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
cload ${output} 0 1f

* each edge is its own analysis from the DC state, so no internal node carries history
.control
${analyses}
.endc
.end
