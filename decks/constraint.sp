{circuit}
{sources}
alter c{output} = {load}
tran {step} {stop} 0 {step}
meas tran {id}_reached when v({output})={output_middle} {output_edge}=LAST
meas tran {id}_high max v({output}) from={begin} to={stop}
meas tran {id}_low min v({output}) from={begin} to={stop}
meas tran {id}_final find v({output}) at={last}
destroy all
