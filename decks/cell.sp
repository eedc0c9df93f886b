* mostrain {library} {cell} {hook} {corner}
{models}
{includes}
.include "{netlist}"
.temp {temp}
.option seed={seed} {solver}method=gear reltol=1e-5 chgtol=1e-16
xdut {ports} {cell}
{sources}
.end
