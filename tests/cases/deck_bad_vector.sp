a deck that asks for a missing vector, for tests/spice_deck.test; ngspice exits 0 and logs an error
v1 a 0 1
r1 a 0 1k
.control
op
let wanted = v(no_such_node)
.endc
.end
