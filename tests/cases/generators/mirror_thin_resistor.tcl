# Mirror rppd just below the minimum width
package require wilo
wilo::main {wilo::build wilo_mirror_thin $env(WILO_OUT) ihp-sg13g2 {wilo::mirror::draw 5.0 1.0 0.5 2 1 0.495 13.0}}
