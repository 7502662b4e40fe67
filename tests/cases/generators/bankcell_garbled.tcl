# Bank cell weight with a unit suffix
package require wilo
wilo::main {wilo::bankcell::cell 1u $env(WILO_OUT)}
