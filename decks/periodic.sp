* AMPEL periodic bench: {cell} at {corner}, {title}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.options reltol={reltol} itl1={itl1} itl4={itl4} {options}

* supplies
{supplies}

* held pins
{held}

* toggling input, a square wave of whole periods
{pulse}

* external load on the driven output, through a current probe
{load}

{instance}

.control
set num_threads=1
set numdgt=12
stop after {max_points}
save {saved}
{points}
.endc
.end
