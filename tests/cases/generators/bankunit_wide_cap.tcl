# Bank unit plate just past the largest the cell holds
package require wilo
wilo::main {wilo::build wilo_bank_test $env(WILO_OUT) ihp-sg13g2 {wilo::bankunit::draw 2.005 1.2}}
