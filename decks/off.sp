{levels}
alter r{pull} = {ohms}
alter c{output} = 0
alter @v{pull}[pwl] = [ {ramp} ]
tran {step} {stop} 0 {step}
meas tran {id}_final find v({output}) at={last}
meas tran {id}_charge integ i(v{pull}) from=0 to={stop}
destroy all
alter r{pull} = {open}
