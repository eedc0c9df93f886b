{levels}
* the default gmin of 1e-12 S on every node would outweigh the devices' own leakage
option gmin=1e-15
op
let {id}_power = {power}
print {id}_power
option gmin=1e-12
destroy all
