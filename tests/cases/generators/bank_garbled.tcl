# Bank with a garbled bit count
package require wilo
wilo::main {wilo::build wilo_bank_garbled $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::bank_draw 8x 16}}
