* phase margin of a loop gain with positive low-frequency gain, from its phase at the crossover
* ngspice gives vp() in radians within +-pi, so a loop already past -180 degrees there reads a
* positive phase; it is taken as the negative margin it is.
.func margin_deg(rad) {180+rad*180/3.14159265-(rad>0?360:0)}
