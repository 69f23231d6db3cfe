* a deck whose control section reports an error but exits normally
v1 a 0 1
r1 a 0 1k
.control
op
let figure = v(a)*
echo figure = 1
.endc
.end
