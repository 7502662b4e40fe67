# npn pair with no emitter
package require wilo
wilo::main {wilo::build wilo_npnpair_none $env(WILO_OUT) ihp-sg13g2 {wilo::npnpair::draw 0}}
