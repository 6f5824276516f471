a deck whose subcircuit is missing, for tests/spice_deck.test; ngspice exits 1
v1 a 0 1
xload a 0 no_such_subcircuit
.control
op
.endc
.end
