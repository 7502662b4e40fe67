# Layout of wilo_bank_w1
package require wilo
wilo::main {wilo::bankcell::cell 1}
