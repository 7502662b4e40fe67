# Layout of wilo_caparray_l
package require wilo
wilo::main {wilo::caparray::cell l}
