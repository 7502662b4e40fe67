# Mirror gate just below the minimum
package require wilo
wilo::main {wilo::build wilo_mirror_short $env(WILO_OUT) ihp-sg13g2 {wilo::mirror::draw 5.0 0.125 0.5 2 1 1.0 13.0}}
