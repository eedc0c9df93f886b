{levels}
{pull}
alter @v{pin}[pwl] = [ {ramp} ]
alter c{output} = {load}
tran {step} {stop} 0 {step}
meas tran {id}_input when v({pin})={input_middle} {input_edge}=1
{inner}
meas tran {id}_middle when v({output})={output_middle} {output_edge}=1
meas tran {id}_lower when v({output})={output_lower} {output_edge}=1
meas tran {id}_upper when v({output})={output_upper} {output_edge}=1
meas tran {id}_final find v({output}) at={last}
meas tran {id}_supply integ i(vvpwr) from=0 to={stop}
meas tran {id}_charge integ i(v{pin}) from=0 to={stop}
destroy all
{release}
