# Layout of wilo_bank
package require wilo
wilo::main {wilo::caparray::bank_cell bank}
