# Cap array grid that misses the bit count
package require wilo
wilo::main {wilo::build wilo_caparray_grid $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 3 2 3}}
