# Bank for an unknown kit
package require wilo
wilo::main {wilo::bankcell::bank_cell $env(WILO_OUT) nokit}
