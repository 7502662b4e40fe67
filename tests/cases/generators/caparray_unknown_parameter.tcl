# Cap array with an unknown unit parameter
package require wilo
wilo::main {wilo::build wilo_caparray_unknown $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 3 2 4 {spacing 1.0}}}
