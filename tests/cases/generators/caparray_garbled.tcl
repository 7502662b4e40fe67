# Cap array with a garbled cap size
package require wilo
wilo::main {wilo::build wilo_caparray_garbled $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 3 2 4 {cap 2.2x}}}
