{levels}
{pull}
alter @v{pin}[pwl] = [ {ramp} ]
alter c{output} = {load}
tran {step} {stop} 0 {step}
meas tran {id}_input when v({pin})={input_middle} {input_edge}=1
{inner}
meas tran {id}_driven find v({output}) at={driven_at}
let {id}_level = {id}_driven {move}
meas tran {id}_moved when v({output})=$&{id}_level {output_edge}=1
meas tran {id}_supply integ i(vvpwr) from=0 to={stop}
meas tran {id}_charge integ i(v{pin}) from=0 to={stop}
destroy all
{release}
