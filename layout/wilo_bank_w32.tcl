# Layout of wilo_bank_w32
package require wilo
wilo::main {wilo::bankcell::cell 32}
