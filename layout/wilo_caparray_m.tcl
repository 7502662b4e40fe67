# Layout of wilo_caparray_m
package require wilo
wilo::main {wilo::caparray::cell m}
