alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ${tstop} ${v_end} ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran charge_${in_edge} integ i(vin) from=0 to=${tstop}
meas tran settled_${in_edge} find v(${output}) at=${t_check}
destroy all
