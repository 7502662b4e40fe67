# Pair at the minimum gate length
package require wilo
wilo::main {wilo::build wilo_pair_minimum $env(WILO_OUT) ihp-sg13g2 {wilo::pair::draw n 5.0 0.13 4}}
