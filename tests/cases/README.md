Test inputs written for the measurement tests: small ngspice `wrdata` files that must be refused
(`garbled.dat`: a value that is not a number; `short_row.dat`: a row missing a field).
