# Cap array switch gate just below the minimum
package require wilo
wilo::main {wilo::build wilo_caparray_short $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 3 2 4 {switch_l 0.125}}}
