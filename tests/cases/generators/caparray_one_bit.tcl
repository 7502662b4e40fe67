# Cap array of one bit
package require wilo
wilo::main {wilo::build wilo_caparray_one $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 1 1 2}}
