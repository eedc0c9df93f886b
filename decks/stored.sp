{sources}
tran {step} {stop} 0 {step}
{voltages}
meas tran {id}_stored find v({output}) at={stop}
destroy all
