alter cload = ${load}
alter @vpull[dc] = ${v_pull}
alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ${tstop} ${v_end} ]
tran ${tstep} ${tstop} 0 ${tmax}
meas tran level_${tag} find v(${output}) at=${t_start}
let target_${tag} = level_${tag} + ${change}
meas tran delay_${tag} trig v(${pin}) val=${vin} ${in_edge}=1 targ v(${output}) val=$$&target_${tag} ${out_edge}=1
meas tran slew_${tag} trig v(${output}) val=${slew_from} ${out_edge}=1 targ v(${output}) val=${slew_to} ${out_edge}=1
destroy all
