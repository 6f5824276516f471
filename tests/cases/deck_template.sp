title line that the run deck replaces
* a divider with a parameter, for tests/spice_deck.test
.include $ROOT/spice/none.spice
vin in 0 {vin}
r1 in out 1k
r2 out 0 {r_low}
.control
op
print v(out)
.endc
.end
