# Layout of wilo_bank_w16
package require wilo
wilo::main {wilo::bankcell::cell 16}
