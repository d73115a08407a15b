alter cload = ${load}
alter @vhold[dc] = ${v_hold}
alter @vhctl[pwl] = [ 0 ${held_from_start} ${t_close} ${held_from_start} ${t_closed} 1 ${t_open} 1 ${t_opened} 0 ${tstop} 0 ]
alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ${tstop} ${v_end} ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran delay_${tag} trig v(${pin}) val=${vin} td=${t_start} ${in_edge}=1 targ v(${output}) val=${vout} td=${t_start} ${out_edge}=1
meas tran slew_${tag} trig v(${output}) val=${slew_from} td=${t_start} ${out_edge}=1 targ v(${output}) val=${slew_to} td=${t_start} ${out_edge}=1
destroy all
