# Layout of wilo_bank_w4
package require wilo
wilo::main {wilo::bankcell::cell 4}
