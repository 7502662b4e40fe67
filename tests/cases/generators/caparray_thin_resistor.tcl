# Cap array resistor just below the Rhigh width
package require wilo
wilo::main {wilo::build wilo_caparray_thin $env(WILO_OUT) ihp-sg13g2 {wilo::caparray::draw 3 2 4 {resistor_w 0.495}}}
