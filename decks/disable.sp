{levels}
{pull}
alter @v{pin}[pwl] = [ {ramp} ]
alter c{output} = {load}
tran {step} {stop} 0 {step}
meas tran {id}_input when v({pin})={input_middle} {input_edge}=1
{inner}
meas tran {id}_on find i(vpull{output}) at={on_at}
let {id}_share = {id}_on * {share}
meas tran {id}_off when i(vpull{output})=$&{id}_share cross=last
meas tran {id}_final find i(vpull{output}) at={last}
meas tran {id}_supply integ i(vvpwr) from=0 to={stop}
meas tran {id}_charge integ i(v{pin}) from=0 to={stop}
destroy all
{release}
