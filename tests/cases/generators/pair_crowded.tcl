# Pair finger too narrow for the buses
package require wilo
wilo::main {wilo::build wilo_pair_crowded $env(WILO_OUT) ihp-sg13g2 {wilo::pair::draw n 1.45 0.13 4}}
