# npn pair with a garbled emitter count
package require wilo
wilo::main {wilo::build wilo_npnpair_garbled $env(WILO_OUT) ihp-sg13g2 {wilo::npnpair::draw 1x}}
