{circuit}
{sources}
alter c{output} = {load}
tran {step} {stop} 0 {step}
meas tran {id}_high max v({output}) from={begin} to={stop}
meas tran {id}_low min v({output}) from={begin} to={stop}
meas tran {id}_supply integ i(vvpwr) from={begin} to={stop}
meas tran {id}_charge integ i(v{pin}) from={begin} to={stop}
destroy all
