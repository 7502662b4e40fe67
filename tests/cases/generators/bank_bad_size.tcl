# Bank of an unknown size
package require wilo
wilo::main {wilo::caparray::bank_cell xl $env(WILO_OUT)}
