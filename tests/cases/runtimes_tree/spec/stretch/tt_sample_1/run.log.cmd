ngspice
