* AMPEL edge bench: {cell} at {corner}, {title}
{models}
.include "{netlist}"
.temp {temperature}
.options reltol={reltol} itl1={itl1} itl4={itl4} {options}

* supplies
{supplies}

* held pins
{held}

* switching input, rising edge then falling edge
{ramp}

* load: capacitor to node 0 through a current probe
{loads}

{instance}

.control
set num_threads=1
set numdgt=12
stop after {max_points}
save {saved}
{points}
.endc
.end
