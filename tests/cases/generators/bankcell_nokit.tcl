# Bank cell for an unknown kit
package require wilo
wilo::main {wilo::bankcell::cell 1 $env(WILO_OUT) nokit}
