{circuit}
{sources}
alter c{output} = {load}
tran {step} {stop} 0 {step}
meas tran {id}_input when v({pin})={input_middle} {input_edge}=LAST
{inner}
meas tran {id}_middle when v({output})={output_middle} {output_edge}=LAST
meas tran {id}_lower when v({output})={output_lower} {output_edge}=LAST
meas tran {id}_upper when v({output})={output_upper} {output_edge}=LAST
meas tran {id}_final find v({output}) at={last}
meas tran {id}_supply integ i(vvpwr) from={begin} to={stop}
meas tran {id}_charge integ i(v{pin}) from={begin} to={stop}
destroy all
