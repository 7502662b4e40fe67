# Bank of columns that are no power of 2
package require wilo
wilo::main {wilo::build wilo_bank_odd $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::bank_draw 8 12}}
