# npn pair just past the PCell emitter count
package require wilo
wilo::main {wilo::build wilo_npnpair_many $env(WILO_OUT) ihp-sg13g2 {wilo::npnpair::draw 11}}
