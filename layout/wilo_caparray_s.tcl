# Layout of wilo_caparray_s
package require wilo
wilo::main {wilo::caparray::cell s}
