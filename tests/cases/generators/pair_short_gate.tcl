# Pair gate just below the minimum
package require wilo
wilo::main {wilo::build wilo_pair_short $env(WILO_OUT) ihp-sg13g2 {wilo::pair::draw n 5.0 0.125 4}}
