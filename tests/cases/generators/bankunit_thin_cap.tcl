# Bank unit plate just below the MIM width
package require wilo
wilo::main {wilo::build wilo_bank_test $env(WILO_OUT) ihp-sg13g2 {wilo::bankunit::draw 1.13 1.2}}
