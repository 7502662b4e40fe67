# Cap array for an unknown kit
package require wilo
wilo::main {wilo::caparray::cell s $env(WILO_OUT) nokit}
