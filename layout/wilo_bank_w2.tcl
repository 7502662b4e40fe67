# Layout of wilo_bank_w2
package require wilo
wilo::main {wilo::bankcell::cell 2}
