# Mirror with the longest rppd the cell holds
package require wilo
wilo::main {wilo::build wilo_mirror_longest $env(WILO_OUT) ihp-sg13g2 {wilo::mirror::draw 5.0 1.0 0.5 2 1 1.0 40.0}}
