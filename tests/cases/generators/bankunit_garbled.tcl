# Bank unit switch width with a unit suffix
package require wilo
wilo::main {wilo::build wilo_bank_test $env(WILO_OUT) ihp-sg13g2 {wilo::bankunit::draw 1.6 1.2u}}
