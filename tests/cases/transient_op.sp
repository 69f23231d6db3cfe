* a run whose log carries the note that ngspice writes when Newton finds no operating point and it
* falls back to a transient one; the runner must fail it
vs a 0 dc 1
rl a 0 1k
.control
op
echo Note: Transient op started
echo figure = 1
.endc
.end
