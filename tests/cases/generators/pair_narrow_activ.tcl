# Pair finger below Activ width
package require wilo
wilo::main {wilo::build wilo_pair_narrow $env(WILO_OUT) ihp-sg13g2 {wilo::pair::draw p 0.14 0.13 4}}
