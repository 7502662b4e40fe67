# Bank cell of a weight the bank does not hold
package require wilo
wilo::main {wilo::bankcell::cell 3 $env(WILO_OUT)}
