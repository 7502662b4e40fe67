# Cap array unit just below the MIM width
package require wilo
wilo::main {wilo::build wilo_caparray_narrow $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 3 2 4 {cap 1.13}}}
