# Layout of wilo_bank_w8
package require wilo
wilo::main {wilo::bankcell::cell 8}
