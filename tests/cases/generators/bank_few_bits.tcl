# Bank with fewer bits than its columns need
package require wilo
wilo::main {wilo::build wilo_bank_few $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::bank_draw 4 16}}
