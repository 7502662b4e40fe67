# Pair with a garbled length
package require wilo
wilo::main {wilo::build wilo_pair_garbled $env(WILO_OUT) ihp-sg13g2 {wilo::pair::draw n 5.0 0.l3 4}}
