* ufxtalk pin capacitance ${cell} ${pin} when ${side} slew ${slew} load ${load}
.lib cornerMOSlv.lib ${mos}
.include ${stdcell_spice}
.temp ${temp}

vdd vdd 0 ${vdd}
vss vss 0 0
${side_sources}
vin ${pin} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
cload ${output} 0 ${load}

* charge drawn from the input source over each edge from its DC state, Miller charge included
.control
alter @vin[pwl] = [ 0 0 ${t_start} 0 ${t_end} ${vdd} ${tstop} ${vdd} ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran charge_rise integ i(vin) from=0 to=${tstop}
meas tran settled_rise find v(${output}) at=${t_check}
destroy all
alter @vin[pwl] = [ 0 ${vdd} ${t_start} ${vdd} ${t_end} 0 ${tstop} 0 ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran charge_fall integ i(vin) from=0 to=${tstop}
meas tran settled_fall find v(${output}) at=${t_check}
destroy all
.endc
.end
