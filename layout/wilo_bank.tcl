# Layout of wilo_bank
package require wilo
wilo::main {wilo::bankcell::bank_cell}
