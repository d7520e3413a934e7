* AMPEL capacitance bench: {cell} at {corner}, {title}
{models}
.include "{netlist}"
.temp {temperature}
.options reltol={reltol} itl1={itl1} itl4={itl4} {options}

* supplies
{supplies}

* held pins
{held}

* ramped pin, rising then falling between the swing limits
{ramp}

{instance}

.control
set num_threads=1
set numdgt=12
stop after {max_points}
save {saved}
{points}
.endc
.end
